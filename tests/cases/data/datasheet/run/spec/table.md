| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input offset of the pair | at least -0.3, at most 0.3 | -0.0033 | mV | fast | -0.0033 | 0.0022 | met |
| mismatch, one sigma | no limit | 6.6433 | mV | typical, sigma of 40 samples | 6.6433 | 6.6433 | measured (stretch) |
| resistance against the drawn ratio | at least -0.2, at most 0.2 | 0.0333 | % | typical | 0.0111 | 0.0333 | met |
| mismatch, one sigma | no limit | 0.26313 | % | typical, sigma of 40 samples | 0.26313 | 0.26313 | measured (stretch) |
