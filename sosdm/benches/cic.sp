VELTA CIC decimator on a MOD2 bitstream through d_cosim
.param vdd = 1.2

* supply and load
Vdda vdda 0 {vdd}
Rload vdda dout 12k

* clock and reset
Vclk clk 0 pulse(0 {vdd} 0 50p 50p 3.85625n 7.8125n)
Vrst rst_n 0 pwl(0 0 4n 0 4.05n {vdd})

* bitstream onto dout
abits [bits_d] bitstream
.model bitstream d_source(input_file="$ROOT/sosdm/benches/mod2_bitstream.src")
adac [bits_d] [dout] dac
.model dac dac_bridge(out_low=0 out_high={vdd})

* Bit n of the file is set 1 ns after the clock edge at n Ts (mod2.py --delay
* 1e-9, because ngspice 45's d_source never starts when its first change lies
* at or under 100 ps). With the dac_bridge ramp and the adc_bridge delay, dout_d
* changes about 1.5 ns after clk_d, so the edge at k Ts samples bit k-1. Reset
* is released between the first two edges, so the first edge that the CIC
* counts (k = 1) samples bit 0.
aadc [clk rst_n dout] [clk_d rst_n_d dout_d] adc
.model adc adc_bridge(in_low={vdd/2} in_high={vdd/2})

* decimator
acic [clk_d rst_n_d dout_d] [cic_valid cic18 cic17 cic16 cic15 cic14 cic13 cic12 cic11 cic10 cic9 cic8 cic7 cic6 cic5 cic4 cic3 cic2 cic1 cic0] null cic
.model cic d_cosim(simulation="$ROOT/build/cic/cic.so")

* The thermal noise of Rnoise, sqrt(4 k T R), stands in for the first integrator's input-referred noise.
Vin in 0 dc 0 ac 1
Rnoise in nin 560k

.control
* The run stops after the word of the 4224th counted edge (33.002 us) and before the next edge (33.0078 us).
tran 100p 33.004u
eprvcd clk_d rst_n_d dout_d cic_valid cic18 cic17 cic16 cic15 cic14 cic13 cic12 cic11 cic10 cic9 cic8 cic7 cic6 cic5 cic4 cic3 cic2 cic1 cic0 > sndr.vcd
let idd = -i(vdda)
set wr_singlescale
set wr_vecnames
wrdata supply.txt idd

noise v(nin) vin dec 20 10k 10meg
setplot noise1
wrdata noise.txt inoise_spectrum
.endc

.end
