* Stand-in comparator with a history

.subckt sense_amp INP INN SAE DOUT DOUTB VDD VSS
* The deck sets threshold_after_high and threshold_after_low in V, the
* input difference at which the stand-in turns after a previous decision
* of each sign. It starts holding a low decision. B-sources only, so it
* needs no models.

* Evaluate while SAE is high
Benable enable VSS v=min(max(v(SAE, VSS) / v(VDD, VSS), 0), 1)

* Take the threshold from the decision held before this evaluation
Bthreshold threshold VSS v=v(prior, VSS) > 0.5 ? {threshold_after_high} : {threshold_after_low}

* Decide, 1 when INP is above INN by more than the threshold
Bdecision decision VSS v=0.5 * (1 + tanh((v(INP, INN) - v(threshold, VSS)) / 1u))

* Drive OP and ON from VDD, OP falling on a decision of 1
Bop OP VSS v=v(VDD, VSS) * (1 - v(enable, VSS) * v(decision, VSS))
Bon ON VSS v=v(VDD, VSS) * (1 - v(enable, VSS) * (1 - v(decision, VSS)))

* Hold the decision while SAE is low, in 10 ps
Cheld held VSS 1p
Rheld held VSS 1e12
Bheld VSS held i=0.1 * v(enable, VSS) * (v(decision, VSS) - v(held, VSS))

* Copy the held decision to the prior one once SAE is low
Cprior prior VSS 1p
Rprior prior VSS 1e12
Bprior VSS prior i=v(enable, VSS) < 0.01 ? 0.1 * (v(held, VSS) - v(prior, VSS)) : 0

* Drive DOUT and DOUTB through 1 kohm
Bdout dout_drive VSS v=v(VDD, VSS) * v(held, VSS)
Bdoutb doutb_drive VSS v=v(VDD, VSS) * (1 - v(held, VSS))
Rdout dout_drive DOUT 1k
Rdoutb doutb_drive DOUTB 1k
.ends sense_amp
