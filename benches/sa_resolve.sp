Sense amplifier resolution time for a 60 mV input after a read of the other value

.param vdd=1.2

* Shortest SAE-low time of the read path, its 1 ns clock low phase, which CLK to SAE only lengthens
.param sae_low=1n

* Time for the previous read, which the slowest cell needs to set DOUT
.param first_high=8n

* Times of the SAE edges and the end of the timed read
.param t_fall={100p + first_high}
.param t_second={t_fall + sae_low}
.param t_end={t_second + 8n}
.csparam supply={vdd}
.csparam t_fall={t_fall}
.csparam t_second={t_second}
.csparam t_end={t_end}

* Supply and sense enable, high for the previous read and again for the
* timed one after the SAE-low time
Vdd vdd 0 {vdd}
Vsae sae 0 pwl(0 0 100p 0 120p {vdd} {t_fall} {vdd} {t_fall + 20p} 0 {t_second} 0 {t_second + 20p} {vdd})

* Copy A: INN high for the previous read, then INP high for the timed
* one, the inputs turning in the first 100 ps of the SAE-low time
Vinp_a inp_a 0 pwl(0 {vdd - 0.06} {t_fall} {vdd - 0.06} {t_fall + 100p} {vdd})
Vinn_a inn_a 0 pwl(0 {vdd} {t_fall} {vdd} {t_fall + 100p} {vdd - 0.06})
Xa inp_a inn_a sae dout_a doutb_a vdd 0 sense_amp
Cdout_a dout_a 0 5f
Cdoutb_a doutb_a 0 5f

* Copy B: INP high for the previous read, then INN high
Vinp_b inp_b 0 pwl(0 {vdd} {t_fall} {vdd} {t_fall + 100p} {vdd - 0.06})
Vinn_b inn_b 0 pwl(0 {vdd - 0.06} {t_fall} {vdd - 0.06} {t_fall + 100p} {vdd})
Xb inp_b inn_b sae dout_b doutb_b vdd 0 sense_amp
Cdout_b dout_b 0 5f
Cdoutb_b doutb_b 0 5f

* Distance of OP and ON in each copy, positive for the timed read
Bsplit_a split_a 0 v=v(xa.on)-v(xa.op)
Bsplit_b split_b 0 v=v(xb.op)-v(xb.on)

.control
set num_threads=1
tran 2p $&t_end
let half = supply / 2
let last = length(time) - 1

* Check the previous read of each copy as SAE falls
let before = time le t_fall
let index = floor(mean(before) * length(before)) - 1
let op_a = v(xa.op)[index]
let on_a = v(xa.on)[index]
let op_b = v(xb.op)[index]
let on_b = v(xb.on)[index]
let held_a = v(doutb_a)[index]
let held_b = v(dout_b)[index]
if on_a - op_a > -half or held_a < half
  echo "Error: resolution bench: copy A did not read INN high first, OP $&op_a V, ON $&on_a V, DOUTB $&held_a V as SAE falls"
  quit 1
end
if op_b - on_b > -half or held_b < half
  echo "Error: resolution bench: copy B did not read INP high first, OP $&op_b V, ON $&on_b V, DOUT $&held_b V as SAE falls"
  quit 1
end

* Check that each copy turned for the timed read
let op_a = v(xa.op)[last]
let on_a = v(xa.on)[last]
let op_b = v(xb.op)[last]
let on_b = v(xb.on)[last]
let held_a = v(dout_a)[last]
let held_b = v(doutb_b)[last]
if on_a - op_a < half or held_a < half
  echo "Error: resolution bench: copy A did not turn to INP high, OP $&op_a V, ON $&on_a V, DOUT $&held_a V at the end"
  quit 1
end
if op_b - on_b < half or held_b < half
  echo "Error: resolution bench: copy B did not turn to INN high, OP $&op_b V, ON $&on_b V, DOUTB $&held_b V at the end"
  quit 1
end

* Time each copy from the second SAE at half the supply
let start = t_second
meas tran sae_rise when v(sae)=half rise=1 td=$&start
meas tran decide_a when v(split_a)=half rise=1 td=$&start
meas tran decide_b when v(split_b)=half rise=1 td=$&start
meas tran dout_a when v(dout_a)=half rise=1 td=$&start
meas tran dout_b when v(doutb_b)=half rise=1 td=$&start
let resolve_inp_ps = (decide_a - sae_rise) * 1e12
let resolve_inn_ps = (decide_b - sae_rise) * 1e12
let sae_to_dout_inp_ps = (dout_a - sae_rise) * 1e12
let sae_to_dout_inn_ps = (dout_b - sae_rise) * 1e12
let resolve_ps = resolve_inp_ps
if resolve_inn_ps > resolve_ps
  let resolve_ps = resolve_inn_ps
end
let sae_to_dout_ps = sae_to_dout_inp_ps
if sae_to_dout_inn_ps > sae_to_dout_ps
  let sae_to_dout_ps = sae_to_dout_inn_ps
end
echo "resolve_inp_ps = $&resolve_inp_ps"
echo "resolve_inn_ps = $&resolve_inn_ps"
echo "sae_to_dout_inp_ps = $&sae_to_dout_inp_ps"
echo "sae_to_dout_inn_ps = $&sae_to_dout_inn_ps"
echo "resolve_ps = $&resolve_ps"
echo "sae_to_dout_ps = $&sae_to_dout_ps"
.endc
.end
