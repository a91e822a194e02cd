Write row 3, then read row 5 on the read path

.param vdd=1.2

* Second review, case 1, on the schematic read path and the control model.
* Cycle 1 writes 0 into row 3 at multiplexer position 0, columns 0, 4, 8
* and 12, where rows 3 and 5 both hold 1 in the checkerboard, so that
* row 3 then holds the opposite of row 5. Cycle 2 reads row 5 at the same
* position. The clock is the read bench's, 7 ns high for 5 ns, first
* rising edge at 1 ns, because the read of cycle 2 needs SAE up until the
* sense amplifier has resolved at ss_hot.
.param period=7n high=5n first=1n edge=20p advance=0.6n
.param t_move={first+advance}

* Times of the judgement: CLK falling after the write, CLK rising for the
* read, and the end of the read cycle
.param t_fall={first+high} t_read={first+period-edge} t_check={first+2*period-edge}
.csparam period={period} first={first} half={vdd/2}
.csparam t_fall={t_fall} t_read={t_read} t_check={t_check}

* Wiring estimates of the schematic, those of the read bench
.param wiring=1 replica_cells=31
.param c_bitline={wiring*16.2f} c_wordline={wiring*18.1f} c_long={wiring*10f}
.param c_replica={wiring*replica_cells*16.2f/16}

* Block under test
Xdut preb wlen rwlen rs0 rs1 rs2 rs3 rs4 rs5 rs6 rs7 rs8 rs9 rs10 rs11 rs12 rs13 rs14 rs15
+ rselb0 rselb1 rselb2 rselb3 wsel0 wsel1 wsel2 wsel3 wen din0 din1 din2 din3
+ dout0 doutb0 dout1 doutb1 dout2 doutb2 dout3 doutb3 wld sae rbl vdd_block 0 read_path
Vvdd vdd_block 0 {vdd}

* Control model
.include $ROOT/benches/control.cir
Xcontrol clk a0 a1 a2 a3 a4 a5 we d0 d1 d2 d3 wld
+ preb wlen rwlen rs0 rs1 rs2 rs3 rs4 rs5 rs6 rs7 rs8 rs9 rs10 rs11 rs12 rs13 rs14 rs15
+ rselb0 rselb1 rselb2 rselb3 wsel0 wsel1 wsel2 wsel3 wen din0 din1 din2 din3 control

* Clock
Vclk clk 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {high-edge} {period})

* Address, column in A1 A0 and row in A5 to A2: row 3 at position 0 for
* the write, then row 5 at position 0 for the read. The address and WE
* move 0.6 ns after the write's rising edge, as the read bench's do.
Va0 a0 0 0
Va1 a1 0 0
Va2 a2 0 {vdd}
Va3 a3 0 pwl(0 {vdd} {t_move} {vdd} {t_move+edge} 0)
Va4 a4 0 pwl(0 0 {t_move} 0 {t_move+edge} {vdd})
Va5 a5 0 0

* Write in cycle 1 only, data 0 on every bit, the complement of row 5's
Vwe we 0 pwl(0 {vdd} {t_move} {vdd} {t_move+edge} 0)
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0

* Bench wiring estimates
Cbl0 xdut.bl0 0 {c_bitline}
Cblb0 xdut.blb0 0 {c_bitline}
Cbl1 xdut.bl1 0 {c_bitline}
Cblb1 xdut.blb1 0 {c_bitline}
Cbl2 xdut.bl2 0 {c_bitline}
Cblb2 xdut.blb2 0 {c_bitline}
Cbl3 xdut.bl3 0 {c_bitline}
Cblb3 xdut.blb3 0 {c_bitline}
Cbl4 xdut.bl4 0 {c_bitline}
Cblb4 xdut.blb4 0 {c_bitline}
Cbl5 xdut.bl5 0 {c_bitline}
Cblb5 xdut.blb5 0 {c_bitline}
Cbl6 xdut.bl6 0 {c_bitline}
Cblb6 xdut.blb6 0 {c_bitline}
Cbl7 xdut.bl7 0 {c_bitline}
Cblb7 xdut.blb7 0 {c_bitline}
Cbl8 xdut.bl8 0 {c_bitline}
Cblb8 xdut.blb8 0 {c_bitline}
Cbl9 xdut.bl9 0 {c_bitline}
Cblb9 xdut.blb9 0 {c_bitline}
Cbl10 xdut.bl10 0 {c_bitline}
Cblb10 xdut.blb10 0 {c_bitline}
Cbl11 xdut.bl11 0 {c_bitline}
Cblb11 xdut.blb11 0 {c_bitline}
Cbl12 xdut.bl12 0 {c_bitline}
Cblb12 xdut.blb12 0 {c_bitline}
Cbl13 xdut.bl13 0 {c_bitline}
Cblb13 xdut.blb13 0 {c_bitline}
Cbl14 xdut.bl14 0 {c_bitline}
Cblb14 xdut.blb14 0 {c_bitline}
Cbl15 xdut.bl15 0 {c_bitline}
Cblb15 xdut.blb15 0 {c_bitline}
Cwl0 xdut.wl0 0 {c_wordline}
Cwl1 xdut.wl1 0 {c_wordline}
Cwl2 xdut.wl2 0 {c_wordline}
Cwl3 xdut.wl3 0 {c_wordline}
Cwl4 xdut.wl4 0 {c_wordline}
Cwl5 xdut.wl5 0 {c_wordline}
Cwl6 xdut.wl6 0 {c_wordline}
Cwl7 xdut.wl7 0 {c_wordline}
Cwl8 xdut.wl8 0 {c_wordline}
Cwl9 xdut.wl9 0 {c_wordline}
Cwl10 xdut.wl10 0 {c_wordline}
Cwl11 xdut.wl11 0 {c_wordline}
Cwl12 xdut.wl12 0 {c_wordline}
Cwl13 xdut.wl13 0 {c_wordline}
Cwl14 xdut.wl14 0 {c_wordline}
Cwl15 xdut.wl15 0 {c_wordline}
Crwl xdut.rwl 0 {c_wordline}
Crbl rbl 0 {c_replica}
Crblb xdut.rblb 0 {c_replica}
Csae sae 0 {c_long}
Cwld wld 0 {c_long}

* Store the read bench's checkerboard, Q high for 1. Rows 3 and 5 hold
* 1 in the even columns and 0 in the odd ones.
.ic v(xdut.xr0c0.q)={0*vdd} v(xdut.xr0c1.q)={1*vdd} v(xdut.xr0c2.q)={0*vdd} v(xdut.xr0c3.q)={1*vdd}
.ic v(xdut.xr0c0.qb)={1*vdd} v(xdut.xr0c1.qb)={0*vdd} v(xdut.xr0c2.qb)={1*vdd} v(xdut.xr0c3.qb)={0*vdd}
.ic v(xdut.xr0c4.q)={0*vdd} v(xdut.xr0c5.q)={1*vdd} v(xdut.xr0c6.q)={0*vdd} v(xdut.xr0c7.q)={1*vdd}
.ic v(xdut.xr0c4.qb)={1*vdd} v(xdut.xr0c5.qb)={0*vdd} v(xdut.xr0c6.qb)={1*vdd} v(xdut.xr0c7.qb)={0*vdd}
.ic v(xdut.xr0c8.q)={0*vdd} v(xdut.xr0c9.q)={1*vdd} v(xdut.xr0c10.q)={0*vdd} v(xdut.xr0c11.q)={1*vdd}
.ic v(xdut.xr0c8.qb)={1*vdd} v(xdut.xr0c9.qb)={0*vdd} v(xdut.xr0c10.qb)={1*vdd} v(xdut.xr0c11.qb)={0*vdd}
.ic v(xdut.xr0c12.q)={0*vdd} v(xdut.xr0c13.q)={1*vdd} v(xdut.xr0c14.q)={0*vdd} v(xdut.xr0c15.q)={1*vdd}
.ic v(xdut.xr0c12.qb)={1*vdd} v(xdut.xr0c13.qb)={0*vdd} v(xdut.xr0c14.qb)={1*vdd} v(xdut.xr0c15.qb)={0*vdd}
.ic v(xdut.xr1c0.q)={1*vdd} v(xdut.xr1c1.q)={0*vdd} v(xdut.xr1c2.q)={1*vdd} v(xdut.xr1c3.q)={0*vdd}
.ic v(xdut.xr1c0.qb)={0*vdd} v(xdut.xr1c1.qb)={1*vdd} v(xdut.xr1c2.qb)={0*vdd} v(xdut.xr1c3.qb)={1*vdd}
.ic v(xdut.xr1c4.q)={1*vdd} v(xdut.xr1c5.q)={0*vdd} v(xdut.xr1c6.q)={1*vdd} v(xdut.xr1c7.q)={0*vdd}
.ic v(xdut.xr1c4.qb)={0*vdd} v(xdut.xr1c5.qb)={1*vdd} v(xdut.xr1c6.qb)={0*vdd} v(xdut.xr1c7.qb)={1*vdd}
.ic v(xdut.xr1c8.q)={1*vdd} v(xdut.xr1c9.q)={0*vdd} v(xdut.xr1c10.q)={1*vdd} v(xdut.xr1c11.q)={0*vdd}
.ic v(xdut.xr1c8.qb)={0*vdd} v(xdut.xr1c9.qb)={1*vdd} v(xdut.xr1c10.qb)={0*vdd} v(xdut.xr1c11.qb)={1*vdd}
.ic v(xdut.xr1c12.q)={1*vdd} v(xdut.xr1c13.q)={0*vdd} v(xdut.xr1c14.q)={1*vdd} v(xdut.xr1c15.q)={0*vdd}
.ic v(xdut.xr1c12.qb)={0*vdd} v(xdut.xr1c13.qb)={1*vdd} v(xdut.xr1c14.qb)={0*vdd} v(xdut.xr1c15.qb)={1*vdd}
.ic v(xdut.xr2c0.q)={0*vdd} v(xdut.xr2c1.q)={1*vdd} v(xdut.xr2c2.q)={0*vdd} v(xdut.xr2c3.q)={1*vdd}
.ic v(xdut.xr2c0.qb)={1*vdd} v(xdut.xr2c1.qb)={0*vdd} v(xdut.xr2c2.qb)={1*vdd} v(xdut.xr2c3.qb)={0*vdd}
.ic v(xdut.xr2c4.q)={0*vdd} v(xdut.xr2c5.q)={1*vdd} v(xdut.xr2c6.q)={0*vdd} v(xdut.xr2c7.q)={1*vdd}
.ic v(xdut.xr2c4.qb)={1*vdd} v(xdut.xr2c5.qb)={0*vdd} v(xdut.xr2c6.qb)={1*vdd} v(xdut.xr2c7.qb)={0*vdd}
.ic v(xdut.xr2c8.q)={0*vdd} v(xdut.xr2c9.q)={1*vdd} v(xdut.xr2c10.q)={0*vdd} v(xdut.xr2c11.q)={1*vdd}
.ic v(xdut.xr2c8.qb)={1*vdd} v(xdut.xr2c9.qb)={0*vdd} v(xdut.xr2c10.qb)={1*vdd} v(xdut.xr2c11.qb)={0*vdd}
.ic v(xdut.xr2c12.q)={0*vdd} v(xdut.xr2c13.q)={1*vdd} v(xdut.xr2c14.q)={0*vdd} v(xdut.xr2c15.q)={1*vdd}
.ic v(xdut.xr2c12.qb)={1*vdd} v(xdut.xr2c13.qb)={0*vdd} v(xdut.xr2c14.qb)={1*vdd} v(xdut.xr2c15.qb)={0*vdd}
.ic v(xdut.xr3c0.q)={1*vdd} v(xdut.xr3c1.q)={0*vdd} v(xdut.xr3c2.q)={1*vdd} v(xdut.xr3c3.q)={0*vdd}
.ic v(xdut.xr3c0.qb)={0*vdd} v(xdut.xr3c1.qb)={1*vdd} v(xdut.xr3c2.qb)={0*vdd} v(xdut.xr3c3.qb)={1*vdd}
.ic v(xdut.xr3c4.q)={1*vdd} v(xdut.xr3c5.q)={0*vdd} v(xdut.xr3c6.q)={1*vdd} v(xdut.xr3c7.q)={0*vdd}
.ic v(xdut.xr3c4.qb)={0*vdd} v(xdut.xr3c5.qb)={1*vdd} v(xdut.xr3c6.qb)={0*vdd} v(xdut.xr3c7.qb)={1*vdd}
.ic v(xdut.xr3c8.q)={1*vdd} v(xdut.xr3c9.q)={0*vdd} v(xdut.xr3c10.q)={1*vdd} v(xdut.xr3c11.q)={0*vdd}
.ic v(xdut.xr3c8.qb)={0*vdd} v(xdut.xr3c9.qb)={1*vdd} v(xdut.xr3c10.qb)={0*vdd} v(xdut.xr3c11.qb)={1*vdd}
.ic v(xdut.xr3c12.q)={1*vdd} v(xdut.xr3c13.q)={0*vdd} v(xdut.xr3c14.q)={1*vdd} v(xdut.xr3c15.q)={0*vdd}
.ic v(xdut.xr3c12.qb)={0*vdd} v(xdut.xr3c13.qb)={1*vdd} v(xdut.xr3c14.qb)={0*vdd} v(xdut.xr3c15.qb)={1*vdd}
.ic v(xdut.xr4c0.q)={0*vdd} v(xdut.xr4c1.q)={1*vdd} v(xdut.xr4c2.q)={0*vdd} v(xdut.xr4c3.q)={1*vdd}
.ic v(xdut.xr4c0.qb)={1*vdd} v(xdut.xr4c1.qb)={0*vdd} v(xdut.xr4c2.qb)={1*vdd} v(xdut.xr4c3.qb)={0*vdd}
.ic v(xdut.xr4c4.q)={0*vdd} v(xdut.xr4c5.q)={1*vdd} v(xdut.xr4c6.q)={0*vdd} v(xdut.xr4c7.q)={1*vdd}
.ic v(xdut.xr4c4.qb)={1*vdd} v(xdut.xr4c5.qb)={0*vdd} v(xdut.xr4c6.qb)={1*vdd} v(xdut.xr4c7.qb)={0*vdd}
.ic v(xdut.xr4c8.q)={0*vdd} v(xdut.xr4c9.q)={1*vdd} v(xdut.xr4c10.q)={0*vdd} v(xdut.xr4c11.q)={1*vdd}
.ic v(xdut.xr4c8.qb)={1*vdd} v(xdut.xr4c9.qb)={0*vdd} v(xdut.xr4c10.qb)={1*vdd} v(xdut.xr4c11.qb)={0*vdd}
.ic v(xdut.xr4c12.q)={0*vdd} v(xdut.xr4c13.q)={1*vdd} v(xdut.xr4c14.q)={0*vdd} v(xdut.xr4c15.q)={1*vdd}
.ic v(xdut.xr4c12.qb)={1*vdd} v(xdut.xr4c13.qb)={0*vdd} v(xdut.xr4c14.qb)={1*vdd} v(xdut.xr4c15.qb)={0*vdd}
.ic v(xdut.xr5c0.q)={1*vdd} v(xdut.xr5c1.q)={0*vdd} v(xdut.xr5c2.q)={1*vdd} v(xdut.xr5c3.q)={0*vdd}
.ic v(xdut.xr5c0.qb)={0*vdd} v(xdut.xr5c1.qb)={1*vdd} v(xdut.xr5c2.qb)={0*vdd} v(xdut.xr5c3.qb)={1*vdd}
.ic v(xdut.xr5c4.q)={1*vdd} v(xdut.xr5c5.q)={0*vdd} v(xdut.xr5c6.q)={1*vdd} v(xdut.xr5c7.q)={0*vdd}
.ic v(xdut.xr5c4.qb)={0*vdd} v(xdut.xr5c5.qb)={1*vdd} v(xdut.xr5c6.qb)={0*vdd} v(xdut.xr5c7.qb)={1*vdd}
.ic v(xdut.xr5c8.q)={1*vdd} v(xdut.xr5c9.q)={0*vdd} v(xdut.xr5c10.q)={1*vdd} v(xdut.xr5c11.q)={0*vdd}
.ic v(xdut.xr5c8.qb)={0*vdd} v(xdut.xr5c9.qb)={1*vdd} v(xdut.xr5c10.qb)={0*vdd} v(xdut.xr5c11.qb)={1*vdd}
.ic v(xdut.xr5c12.q)={1*vdd} v(xdut.xr5c13.q)={0*vdd} v(xdut.xr5c14.q)={1*vdd} v(xdut.xr5c15.q)={0*vdd}
.ic v(xdut.xr5c12.qb)={0*vdd} v(xdut.xr5c13.qb)={1*vdd} v(xdut.xr5c14.qb)={0*vdd} v(xdut.xr5c15.qb)={1*vdd}
.ic v(xdut.xr6c0.q)={0*vdd} v(xdut.xr6c1.q)={1*vdd} v(xdut.xr6c2.q)={0*vdd} v(xdut.xr6c3.q)={1*vdd}
.ic v(xdut.xr6c0.qb)={1*vdd} v(xdut.xr6c1.qb)={0*vdd} v(xdut.xr6c2.qb)={1*vdd} v(xdut.xr6c3.qb)={0*vdd}
.ic v(xdut.xr6c4.q)={0*vdd} v(xdut.xr6c5.q)={1*vdd} v(xdut.xr6c6.q)={0*vdd} v(xdut.xr6c7.q)={1*vdd}
.ic v(xdut.xr6c4.qb)={1*vdd} v(xdut.xr6c5.qb)={0*vdd} v(xdut.xr6c6.qb)={1*vdd} v(xdut.xr6c7.qb)={0*vdd}
.ic v(xdut.xr6c8.q)={0*vdd} v(xdut.xr6c9.q)={1*vdd} v(xdut.xr6c10.q)={0*vdd} v(xdut.xr6c11.q)={1*vdd}
.ic v(xdut.xr6c8.qb)={1*vdd} v(xdut.xr6c9.qb)={0*vdd} v(xdut.xr6c10.qb)={1*vdd} v(xdut.xr6c11.qb)={0*vdd}
.ic v(xdut.xr6c12.q)={0*vdd} v(xdut.xr6c13.q)={1*vdd} v(xdut.xr6c14.q)={0*vdd} v(xdut.xr6c15.q)={1*vdd}
.ic v(xdut.xr6c12.qb)={1*vdd} v(xdut.xr6c13.qb)={0*vdd} v(xdut.xr6c14.qb)={1*vdd} v(xdut.xr6c15.qb)={0*vdd}
.ic v(xdut.xr7c0.q)={1*vdd} v(xdut.xr7c1.q)={0*vdd} v(xdut.xr7c2.q)={1*vdd} v(xdut.xr7c3.q)={0*vdd}
.ic v(xdut.xr7c0.qb)={0*vdd} v(xdut.xr7c1.qb)={1*vdd} v(xdut.xr7c2.qb)={0*vdd} v(xdut.xr7c3.qb)={1*vdd}
.ic v(xdut.xr7c4.q)={1*vdd} v(xdut.xr7c5.q)={0*vdd} v(xdut.xr7c6.q)={1*vdd} v(xdut.xr7c7.q)={0*vdd}
.ic v(xdut.xr7c4.qb)={0*vdd} v(xdut.xr7c5.qb)={1*vdd} v(xdut.xr7c6.qb)={0*vdd} v(xdut.xr7c7.qb)={1*vdd}
.ic v(xdut.xr7c8.q)={1*vdd} v(xdut.xr7c9.q)={0*vdd} v(xdut.xr7c10.q)={1*vdd} v(xdut.xr7c11.q)={0*vdd}
.ic v(xdut.xr7c8.qb)={0*vdd} v(xdut.xr7c9.qb)={1*vdd} v(xdut.xr7c10.qb)={0*vdd} v(xdut.xr7c11.qb)={1*vdd}
.ic v(xdut.xr7c12.q)={1*vdd} v(xdut.xr7c13.q)={0*vdd} v(xdut.xr7c14.q)={1*vdd} v(xdut.xr7c15.q)={0*vdd}
.ic v(xdut.xr7c12.qb)={0*vdd} v(xdut.xr7c13.qb)={1*vdd} v(xdut.xr7c14.qb)={0*vdd} v(xdut.xr7c15.qb)={1*vdd}
.ic v(xdut.xr8c0.q)={0*vdd} v(xdut.xr8c1.q)={1*vdd} v(xdut.xr8c2.q)={0*vdd} v(xdut.xr8c3.q)={1*vdd}
.ic v(xdut.xr8c0.qb)={1*vdd} v(xdut.xr8c1.qb)={0*vdd} v(xdut.xr8c2.qb)={1*vdd} v(xdut.xr8c3.qb)={0*vdd}
.ic v(xdut.xr8c4.q)={0*vdd} v(xdut.xr8c5.q)={1*vdd} v(xdut.xr8c6.q)={0*vdd} v(xdut.xr8c7.q)={1*vdd}
.ic v(xdut.xr8c4.qb)={1*vdd} v(xdut.xr8c5.qb)={0*vdd} v(xdut.xr8c6.qb)={1*vdd} v(xdut.xr8c7.qb)={0*vdd}
.ic v(xdut.xr8c8.q)={0*vdd} v(xdut.xr8c9.q)={1*vdd} v(xdut.xr8c10.q)={0*vdd} v(xdut.xr8c11.q)={1*vdd}
.ic v(xdut.xr8c8.qb)={1*vdd} v(xdut.xr8c9.qb)={0*vdd} v(xdut.xr8c10.qb)={1*vdd} v(xdut.xr8c11.qb)={0*vdd}
.ic v(xdut.xr8c12.q)={0*vdd} v(xdut.xr8c13.q)={1*vdd} v(xdut.xr8c14.q)={0*vdd} v(xdut.xr8c15.q)={1*vdd}
.ic v(xdut.xr8c12.qb)={1*vdd} v(xdut.xr8c13.qb)={0*vdd} v(xdut.xr8c14.qb)={1*vdd} v(xdut.xr8c15.qb)={0*vdd}
.ic v(xdut.xr9c0.q)={1*vdd} v(xdut.xr9c1.q)={0*vdd} v(xdut.xr9c2.q)={1*vdd} v(xdut.xr9c3.q)={0*vdd}
.ic v(xdut.xr9c0.qb)={0*vdd} v(xdut.xr9c1.qb)={1*vdd} v(xdut.xr9c2.qb)={0*vdd} v(xdut.xr9c3.qb)={1*vdd}
.ic v(xdut.xr9c4.q)={1*vdd} v(xdut.xr9c5.q)={0*vdd} v(xdut.xr9c6.q)={1*vdd} v(xdut.xr9c7.q)={0*vdd}
.ic v(xdut.xr9c4.qb)={0*vdd} v(xdut.xr9c5.qb)={1*vdd} v(xdut.xr9c6.qb)={0*vdd} v(xdut.xr9c7.qb)={1*vdd}
.ic v(xdut.xr9c8.q)={1*vdd} v(xdut.xr9c9.q)={0*vdd} v(xdut.xr9c10.q)={1*vdd} v(xdut.xr9c11.q)={0*vdd}
.ic v(xdut.xr9c8.qb)={0*vdd} v(xdut.xr9c9.qb)={1*vdd} v(xdut.xr9c10.qb)={0*vdd} v(xdut.xr9c11.qb)={1*vdd}
.ic v(xdut.xr9c12.q)={1*vdd} v(xdut.xr9c13.q)={0*vdd} v(xdut.xr9c14.q)={1*vdd} v(xdut.xr9c15.q)={0*vdd}
.ic v(xdut.xr9c12.qb)={0*vdd} v(xdut.xr9c13.qb)={1*vdd} v(xdut.xr9c14.qb)={0*vdd} v(xdut.xr9c15.qb)={1*vdd}
.ic v(xdut.xr10c0.q)={0*vdd} v(xdut.xr10c1.q)={1*vdd} v(xdut.xr10c2.q)={0*vdd} v(xdut.xr10c3.q)={1*vdd}
.ic v(xdut.xr10c0.qb)={1*vdd} v(xdut.xr10c1.qb)={0*vdd} v(xdut.xr10c2.qb)={1*vdd} v(xdut.xr10c3.qb)={0*vdd}
.ic v(xdut.xr10c4.q)={0*vdd} v(xdut.xr10c5.q)={1*vdd} v(xdut.xr10c6.q)={0*vdd} v(xdut.xr10c7.q)={1*vdd}
.ic v(xdut.xr10c4.qb)={1*vdd} v(xdut.xr10c5.qb)={0*vdd} v(xdut.xr10c6.qb)={1*vdd} v(xdut.xr10c7.qb)={0*vdd}
.ic v(xdut.xr10c8.q)={0*vdd} v(xdut.xr10c9.q)={1*vdd} v(xdut.xr10c10.q)={0*vdd} v(xdut.xr10c11.q)={1*vdd}
.ic v(xdut.xr10c8.qb)={1*vdd} v(xdut.xr10c9.qb)={0*vdd} v(xdut.xr10c10.qb)={1*vdd} v(xdut.xr10c11.qb)={0*vdd}
.ic v(xdut.xr10c12.q)={0*vdd} v(xdut.xr10c13.q)={1*vdd} v(xdut.xr10c14.q)={0*vdd} v(xdut.xr10c15.q)={1*vdd}
.ic v(xdut.xr10c12.qb)={1*vdd} v(xdut.xr10c13.qb)={0*vdd} v(xdut.xr10c14.qb)={1*vdd} v(xdut.xr10c15.qb)={0*vdd}
.ic v(xdut.xr11c0.q)={1*vdd} v(xdut.xr11c1.q)={0*vdd} v(xdut.xr11c2.q)={1*vdd} v(xdut.xr11c3.q)={0*vdd}
.ic v(xdut.xr11c0.qb)={0*vdd} v(xdut.xr11c1.qb)={1*vdd} v(xdut.xr11c2.qb)={0*vdd} v(xdut.xr11c3.qb)={1*vdd}
.ic v(xdut.xr11c4.q)={1*vdd} v(xdut.xr11c5.q)={0*vdd} v(xdut.xr11c6.q)={1*vdd} v(xdut.xr11c7.q)={0*vdd}
.ic v(xdut.xr11c4.qb)={0*vdd} v(xdut.xr11c5.qb)={1*vdd} v(xdut.xr11c6.qb)={0*vdd} v(xdut.xr11c7.qb)={1*vdd}
.ic v(xdut.xr11c8.q)={1*vdd} v(xdut.xr11c9.q)={0*vdd} v(xdut.xr11c10.q)={1*vdd} v(xdut.xr11c11.q)={0*vdd}
.ic v(xdut.xr11c8.qb)={0*vdd} v(xdut.xr11c9.qb)={1*vdd} v(xdut.xr11c10.qb)={0*vdd} v(xdut.xr11c11.qb)={1*vdd}
.ic v(xdut.xr11c12.q)={1*vdd} v(xdut.xr11c13.q)={0*vdd} v(xdut.xr11c14.q)={1*vdd} v(xdut.xr11c15.q)={0*vdd}
.ic v(xdut.xr11c12.qb)={0*vdd} v(xdut.xr11c13.qb)={1*vdd} v(xdut.xr11c14.qb)={0*vdd} v(xdut.xr11c15.qb)={1*vdd}
.ic v(xdut.xr12c0.q)={0*vdd} v(xdut.xr12c1.q)={1*vdd} v(xdut.xr12c2.q)={0*vdd} v(xdut.xr12c3.q)={1*vdd}
.ic v(xdut.xr12c0.qb)={1*vdd} v(xdut.xr12c1.qb)={0*vdd} v(xdut.xr12c2.qb)={1*vdd} v(xdut.xr12c3.qb)={0*vdd}
.ic v(xdut.xr12c4.q)={0*vdd} v(xdut.xr12c5.q)={1*vdd} v(xdut.xr12c6.q)={0*vdd} v(xdut.xr12c7.q)={1*vdd}
.ic v(xdut.xr12c4.qb)={1*vdd} v(xdut.xr12c5.qb)={0*vdd} v(xdut.xr12c6.qb)={1*vdd} v(xdut.xr12c7.qb)={0*vdd}
.ic v(xdut.xr12c8.q)={0*vdd} v(xdut.xr12c9.q)={1*vdd} v(xdut.xr12c10.q)={0*vdd} v(xdut.xr12c11.q)={1*vdd}
.ic v(xdut.xr12c8.qb)={1*vdd} v(xdut.xr12c9.qb)={0*vdd} v(xdut.xr12c10.qb)={1*vdd} v(xdut.xr12c11.qb)={0*vdd}
.ic v(xdut.xr12c12.q)={0*vdd} v(xdut.xr12c13.q)={1*vdd} v(xdut.xr12c14.q)={0*vdd} v(xdut.xr12c15.q)={1*vdd}
.ic v(xdut.xr12c12.qb)={1*vdd} v(xdut.xr12c13.qb)={0*vdd} v(xdut.xr12c14.qb)={1*vdd} v(xdut.xr12c15.qb)={0*vdd}
.ic v(xdut.xr13c0.q)={1*vdd} v(xdut.xr13c1.q)={0*vdd} v(xdut.xr13c2.q)={1*vdd} v(xdut.xr13c3.q)={0*vdd}
.ic v(xdut.xr13c0.qb)={0*vdd} v(xdut.xr13c1.qb)={1*vdd} v(xdut.xr13c2.qb)={0*vdd} v(xdut.xr13c3.qb)={1*vdd}
.ic v(xdut.xr13c4.q)={1*vdd} v(xdut.xr13c5.q)={0*vdd} v(xdut.xr13c6.q)={1*vdd} v(xdut.xr13c7.q)={0*vdd}
.ic v(xdut.xr13c4.qb)={0*vdd} v(xdut.xr13c5.qb)={1*vdd} v(xdut.xr13c6.qb)={0*vdd} v(xdut.xr13c7.qb)={1*vdd}
.ic v(xdut.xr13c8.q)={1*vdd} v(xdut.xr13c9.q)={0*vdd} v(xdut.xr13c10.q)={1*vdd} v(xdut.xr13c11.q)={0*vdd}
.ic v(xdut.xr13c8.qb)={0*vdd} v(xdut.xr13c9.qb)={1*vdd} v(xdut.xr13c10.qb)={0*vdd} v(xdut.xr13c11.qb)={1*vdd}
.ic v(xdut.xr13c12.q)={1*vdd} v(xdut.xr13c13.q)={0*vdd} v(xdut.xr13c14.q)={1*vdd} v(xdut.xr13c15.q)={0*vdd}
.ic v(xdut.xr13c12.qb)={0*vdd} v(xdut.xr13c13.qb)={1*vdd} v(xdut.xr13c14.qb)={0*vdd} v(xdut.xr13c15.qb)={1*vdd}
.ic v(xdut.xr14c0.q)={0*vdd} v(xdut.xr14c1.q)={1*vdd} v(xdut.xr14c2.q)={0*vdd} v(xdut.xr14c3.q)={1*vdd}
.ic v(xdut.xr14c0.qb)={1*vdd} v(xdut.xr14c1.qb)={0*vdd} v(xdut.xr14c2.qb)={1*vdd} v(xdut.xr14c3.qb)={0*vdd}
.ic v(xdut.xr14c4.q)={0*vdd} v(xdut.xr14c5.q)={1*vdd} v(xdut.xr14c6.q)={0*vdd} v(xdut.xr14c7.q)={1*vdd}
.ic v(xdut.xr14c4.qb)={1*vdd} v(xdut.xr14c5.qb)={0*vdd} v(xdut.xr14c6.qb)={1*vdd} v(xdut.xr14c7.qb)={0*vdd}
.ic v(xdut.xr14c8.q)={0*vdd} v(xdut.xr14c9.q)={1*vdd} v(xdut.xr14c10.q)={0*vdd} v(xdut.xr14c11.q)={1*vdd}
.ic v(xdut.xr14c8.qb)={1*vdd} v(xdut.xr14c9.qb)={0*vdd} v(xdut.xr14c10.qb)={1*vdd} v(xdut.xr14c11.qb)={0*vdd}
.ic v(xdut.xr14c12.q)={0*vdd} v(xdut.xr14c13.q)={1*vdd} v(xdut.xr14c14.q)={0*vdd} v(xdut.xr14c15.q)={1*vdd}
.ic v(xdut.xr14c12.qb)={1*vdd} v(xdut.xr14c13.qb)={0*vdd} v(xdut.xr14c14.qb)={1*vdd} v(xdut.xr14c15.qb)={0*vdd}
.ic v(xdut.xr15c0.q)={1*vdd} v(xdut.xr15c1.q)={0*vdd} v(xdut.xr15c2.q)={1*vdd} v(xdut.xr15c3.q)={0*vdd}
.ic v(xdut.xr15c0.qb)={0*vdd} v(xdut.xr15c1.qb)={1*vdd} v(xdut.xr15c2.qb)={0*vdd} v(xdut.xr15c3.qb)={1*vdd}
.ic v(xdut.xr15c4.q)={1*vdd} v(xdut.xr15c5.q)={0*vdd} v(xdut.xr15c6.q)={1*vdd} v(xdut.xr15c7.q)={0*vdd}
.ic v(xdut.xr15c4.qb)={0*vdd} v(xdut.xr15c5.qb)={1*vdd} v(xdut.xr15c6.qb)={0*vdd} v(xdut.xr15c7.qb)={1*vdd}
.ic v(xdut.xr15c8.q)={1*vdd} v(xdut.xr15c9.q)={0*vdd} v(xdut.xr15c10.q)={1*vdd} v(xdut.xr15c11.q)={0*vdd}
.ic v(xdut.xr15c8.qb)={0*vdd} v(xdut.xr15c9.qb)={1*vdd} v(xdut.xr15c10.qb)={0*vdd} v(xdut.xr15c11.qb)={1*vdd}
.ic v(xdut.xr15c12.q)={1*vdd} v(xdut.xr15c13.q)={0*vdd} v(xdut.xr15c14.q)={1*vdd} v(xdut.xr15c15.q)={0*vdd}
.ic v(xdut.xr15c12.qb)={0*vdd} v(xdut.xr15c13.qb)={1*vdd} v(xdut.xr15c14.qb)={0*vdd} v(xdut.xr15c15.qb)={1*vdd}

* Start the output latches at the complement of row 5's data, so that
* DOUT must change for the read to pass
.ic v(dout0)=0 v(doutb0)={vdd} v(dout1)=0 v(doutb1)={vdd}
.ic v(dout2)=0 v(doutb2)={vdd} v(dout3)=0 v(doutb3)={vdd}

* Maximum step, that of the read bench
.param max_step=20p
.csparam max_step={max_step} vdd_level={vdd}

.control
set num_threads=1

* Write row 3, then read row 5
echo "write_then_read: write of row 3 in cycle 1, read of row 5 in cycle 2"
let t_stop = first + 2 * period
tran 1p $&t_stop 0 $&max_step

* Keep the figures that live across the loops in the const plot
setplot const
let row3_least = 10
let bl_least = 10
let row5_least = 10
let row5_end = 10
let dout_before = -10
let dout_after = 10
setplot tran1

* Time the interlock after the write, against WLD falling
meas tran t_wld when v(wld)=$&half fall=1 td=$&t_fall
meas tran t_select when v(rs5)=$&half rise=1 td=$&t_fall
meas tran t_precharge when v(preb)=$&half fall=1 td=$&t_fall
let select_margin_ps = (t_select - t_wld) * 1e12
let precharge_margin_ps = (t_precharge - t_wld) * 1e12
echo "select_margin_ps = $&select_margin_ps"
echo "precharge_margin_ps = $&precharge_margin_ps"

* Take row 5's wordline between the write and the read
meas tran wl5_early max v(xdut.wl5) from=$&t_fall to=$&t_read
let wl5_early_mv = wl5_early * 1000
echo "wl5_early_mv = $&wl5_early_mv"

* Take the written bitlines when row 5's wordline first rises
meas tran t_wl5 when v(xdut.wl5)=$&half rise=1 td=$&t_fall
foreach c 0 4 8 12
  meas tran level find v(xdut.bl$c) at=$&t_wl5
  if level < const.bl_least
    let const.bl_least = level
  end
end
let bl_at_wl5_mv = const.bl_least * 1000
echo "bl_at_wl5_mv = $&bl_at_wl5_mv"

* Judge row 3's written cells, which must hold 0, before the read
foreach c 0 4 8 12
  let written = v(xdut.xr3c{$c}.qb) - v(xdut.xr3c{$c}.q)
  meas tran level find written at=$&t_read
  if level < const.row3_least
    let const.row3_least = level
  end
end
let row3_least_mv = const.row3_least * 1000
echo "row3_least_mv = $&row3_least_mv"
let row3_written = 0
if const.row3_least > 0.8 * vdd_level
  let row3_written = 1
end
echo "row3_written = $&row3_written"

* Stop unless the write reached row 3, since the case is void without it
if row3_written < 1
  echo "write_then_read: row 3 was not written, so the case is void and the bench stops"
  quit 1
end

* Take the least level of row 5's written-column cells over the run
* The first 20 ps are left out, where the cells settle from their .ic.
foreach c 0 4 8 12
  let held = v(xdut.xr5c{$c}.q) - v(xdut.xr5c{$c}.qb)
  meas tran level min held from=20p to=$&t_check
  if level < const.row5_least
    let const.row5_least = level
  end
end
let row5_least_mv = const.row5_least * 1000
echo "row5_least_mv = $&row5_least_mv"

* Take every cell of row 5 at the end, 1 in the even columns
foreach c 0 2 4 6 8 10 12 14
  let held = v(xdut.xr5c{$c}.q) - v(xdut.xr5c{$c}.qb)
  meas tran level find held at=$&t_check
  if level < const.row5_end
    let const.row5_end = level
  end
end
foreach c 1 3 5 7 9 11 13 15
  let held = v(xdut.xr5c{$c}.qb) - v(xdut.xr5c{$c}.q)
  meas tran level find held at=$&t_check
  if level < const.row5_end
    let const.row5_end = level
  end
end
let row5_end_mv = const.row5_end * 1000
echo "row5_end_mv = $&row5_end_mv"
let row5_kept = 0
if const.row5_end > 0.8 * vdd_level
  let row5_kept = 1
end
echo "row5_kept = $&row5_kept"

* Judge DOUT, at the complement before the read and at 1 after it
foreach g 0 1 2 3
  let out = v(dout$g) - v(doutb$g)
  meas tran before find out at=$&t_read
  meas tran after find out at=$&t_check
  if before > const.dout_before
    let const.dout_before = before
  end
  if after < const.dout_after
    let const.dout_after = after
  end
end
let dout_least_mv = const.dout_after * 1000
echo "dout_least_mv = $&dout_least_mv"
let dout_ok = 0
if const.dout_before < -0.8 * vdd_level
  if const.dout_after > 0.8 * vdd_level
    let dout_ok = 1
  end
end
echo "dout_ok = $&dout_ok"
.endc
