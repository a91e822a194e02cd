* Sense amplifier for the read bench runner's tests
* Its tail has a width of 0.77 um, which no other netlist uses, so that
* a test can find it in the runner's cells.
.subckt sense_amp INP INN SAE DOUT DOUTB VDD VSS
XMT TAIL SAE VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1
XM1 OP INP TAIL VSS sg13_lv_nmos w=1u l=0.5u ng=1
XM2 ON INN TAIL VSS sg13_lv_nmos w=1u l=0.5u ng=1
XM3 OP SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM4 ON SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM5 DOUT OP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM6 DOUTB ON VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends sense_amp
