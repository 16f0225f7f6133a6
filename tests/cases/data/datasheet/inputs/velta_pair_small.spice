* stands for a netlist that the run read
.subckt velta_pair_small da db ga gb s b
.ends
