* Stand-in amplifier with a set reset level

.subckt sense_amp INP INN SAE DOUT DOUTB VDD VSS
* The deck sets inp_op, inp_on, inp_fp and inp_fn, and the same with inn,
* in V below VDD: the levels at which OP, ON, FP and FN rest while SAE is
* low after a read of INP high and of INN high. It sets threshold in V,
* the input difference at which the stand-in turns. B-sources only.

* Evaluate while SAE is high
Benable enable VSS v=min(max(v(SAE, VSS) / v(VDD, VSS), 0), 1)

* Decide, 1 when INP is above INN by more than the threshold
Bdecision decision VSS v=0.5 * (1 + tanh((v(INP, INN) - {threshold}) / 1u))

* Hold the decision while SAE is low, in 10 ps
Cheld held VSS 1p
Rheld held VSS 1e12
Bheld VSS held i=0.1 * v(enable, VSS) * (v(decision, VSS) - v(held, VSS))

* Pull OP and FP low on a decision of 1, ON and FN on 0, and rest at the
* held read's levels while SAE is low
Bop OP VSS v=v(enable, VSS) * v(VDD, VSS) * (1 - v(decision, VSS)) + (1 - v(enable, VSS)) * (v(VDD, VSS) - {inn_op} - ({inp_op} - {inn_op}) * v(held, VSS))
Bon ON VSS v=v(enable, VSS) * v(VDD, VSS) * v(decision, VSS) + (1 - v(enable, VSS)) * (v(VDD, VSS) - {inn_on} - ({inp_on} - {inn_on}) * v(held, VSS))
Bfp FP VSS v=v(enable, VSS) * v(VDD, VSS) * (1 - v(decision, VSS)) + (1 - v(enable, VSS)) * (v(VDD, VSS) - {inn_fp} - ({inp_fp} - {inn_fp}) * v(held, VSS))
Bfn FN VSS v=v(enable, VSS) * v(VDD, VSS) * v(decision, VSS) + (1 - v(enable, VSS)) * (v(VDD, VSS) - {inn_fn} - ({inp_fn} - {inn_fn}) * v(held, VSS))

* Drive DOUT and DOUTB through 1 kohm
Bdout dout_drive VSS v=v(VDD, VSS) * v(held, VSS)
Bdoutb doutb_drive VSS v=v(VDD, VSS) * (1 - v(held, VSS))
Rdout dout_drive DOUT 1k
Rdoutb doutb_drive DOUTB 1k
.ends sense_amp
