* Read current by transient, second simulation

* The bit cell bench finds the read current on its N-curve, with Q forced.
* Here the cell is written to 0 through BL, then read with BL back at the
* supply, and the current is taken from the BL source once it has settled.
Vwl wl 0 {vdd}
Vbl bl 0 pwl(0 0 1n 0 1.1n {vdd})
Vblb blb 0 {vdd}
Vdd vdd 0 {vdd}
Xcell bl blb wl vdd 0 bitcell

.control
set num_threads=1
tran 5p 4n
meas tran read_current find i(Vbl) at=3.5n
let read_current_ua = -read_current * 1e6
echo "read_current_ua = $&read_current_ua"
.endc
