* Write on one row, then a wordline glitch on another row

* Second review, case 1. Row 3 has just been written with BL low. CLK
* falls at 0: the write driver lets go and precharge starts, but the
* delayed wordline enable is still high, and row 5's select arrives 50 ps
* after CLK falls, so row 5's wordline opens for 130 ps. Row 5 holds the
* opposite data. The run prints whether row 5 kept it.
.param cbl=36f topen=50p twidth=130p
Vvdd vdd 0 {vdd}
Vwe we 0 pwl(0 {vdd} 20p 0)
Vpre pre_b 0 pwl(0 {vdd} 20p 0)
Vwl wl5 0 pwl(0 0 {topen} 0 {topen+20p} {vdd} {topen+twidth} {vdd} {topen+twidth+20p} 0)

* Bitline load, write driver and precharge of one column
Cbl bl 0 {cbl}
Cblb blb 0 {cbl}
XWD bl we 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XPB bl pre_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XPBB blb pre_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XEQ bl pre_b blb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* Row 5 holds 1 on Q, the opposite of what row 3 got
Xrow5 bl blb wl5 vdd 0 bitcell
.ic v(bl)=0 v(blb)={vdd} v(xrow5.q)={vdd} v(xrow5.qb)=0

.control
set num_threads=1
tran 1p 2n uic
meas tran q_end find v(xrow5.q) at=2n
meas tran bl_at_open find v(bl) at=50p
meas tran bl_at_close find v(bl) at=180p
.endc
