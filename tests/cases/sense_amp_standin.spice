* Stand-in sense amplifier for the read bench

.subckt sense_amp INP INN SAE DOUT DOUTB VDD VSS
XTAIL TAIL SAE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XIN1 X1 INP TAIL VSS sg13_lv_nmos w=3u l=1u ng=1
XIN2 X2 INN TAIL VSS sg13_lv_nmos w=3u l=1u ng=1
XCN1 OUTN OUTP X1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCN2 OUTP OUTN X2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCP1 OUTN OUTP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XCP2 OUTP OUTN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XRS1 OUTN SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XRS2 OUTP SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XRS3 X1 SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XRS4 X2 SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XL1PA DOUT OUTN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XL1PB DOUT DOUTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XL1NA DOUT OUTN L1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XL1NB L1 DOUTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XL2PA DOUTB OUTP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XL2PB DOUTB DOUT VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XL2NA DOUTB OUTP L2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XL2NB L2 DOUT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends sense_amp
