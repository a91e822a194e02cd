* First signed-off sense amplifier, the history case
* Copied from cells/sense_amp.spice at commit dd0493f, as cells/sense_amp.py generated it there

* INP and INN drive the pair M1 and M2, whose drains are FP and FN.
* OP and ON are the latch outputs, reset high while SAE is low. OP
* falls when INP is above INN, and the SR latch then sets DOUT high.
.subckt sense_amp INP INN SAE DOUT DOUTB VDD VSS
XMT TAIL SAE VSS VSS sg13_lv_nmos w=0.28u l=0.5u ng=1
XM1 FP INP TAIL VSS sg13_lv_nmos w=2.84u l=1u ng=4
XM2 FN INN TAIL VSS sg13_lv_nmos w=2.84u l=1u ng=4
XM3 OP ON FP VSS sg13_lv_nmos w=12.00u l=0.5u ng=4
XM4 ON OP FN VSS sg13_lv_nmos w=12.00u l=0.5u ng=4
XM5 OP ON VDD VDD sg13_lv_pmos w=8.04u l=0.25u ng=2
XM6 ON OP VDD VDD sg13_lv_pmos w=8.04u l=0.25u ng=2
XM7 OP SAE VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XM8 ON SAE VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XM9 FP SAE VDD VDD sg13_lv_pmos w=0.30u l=0.5u ng=1
XM10 FN SAE VDD VDD sg13_lv_pmos w=0.30u l=0.5u ng=1
XMA1 DOUT DOUTB NA VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMA2 NA OP VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMB1 DOUTB DOUT NB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMB2 NB ON VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMA3 DOUT OP VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XMA4 DOUT DOUTB VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XMB3 DOUTB ON VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XMB4 DOUTB DOUT VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
.ends sense_amp
