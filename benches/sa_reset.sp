Sense amplifier reset within the SAE-low time, after a 60 mV input of each sign

.param vdd=1.2

* Shortest SAE-low time of the read path, its 1 ns clock low phase, which CLK to SAE only lengthens
.param sae_low=1n

* Time for the evaluation, which the slowest cell needs to set DOUT
.param first_high=8n

* Times of the SAE edges
.param t_fall={100p + first_high}
.param t_second={t_fall + sae_low}
.csparam supply={vdd}
.csparam t_fall={t_fall}
.csparam t_second={t_second}

* Supply and sense enable, high for the evaluation and low until the next
* one would start
Vdd vdd 0 {vdd}
Vsae sae 0 pwl(0 0 100p 0 120p {vdd} {t_fall} {vdd} {t_fall + 20p} 0)

* Copy A: INP high, both inputs back at VDD in the first 100 ps of the
* SAE-low time, as the precharge does
Vinp_a inp_a 0 {vdd}
Vinn_a inn_a 0 pwl(0 {vdd - 0.06} {t_fall} {vdd - 0.06} {t_fall + 100p} {vdd})
Xa inp_a inn_a sae dout_a doutb_a vdd 0 sense_amp
Cdout_a dout_a 0 5f
Cdoutb_a doutb_a 0 5f

* Copy B: INN high
Vinp_b inp_b 0 pwl(0 {vdd - 0.06} {t_fall} {vdd - 0.06} {t_fall + 100p} {vdd})
Vinn_b inn_b 0 {vdd}
Xb inp_b inn_b sae dout_b doutb_b vdd 0 sense_amp
Cdout_b dout_b 0 5f
Cdoutb_b doutb_b 0 5f

.control
set num_threads=1
tran 2p $&t_second
let last = length(time) - 1

* Check each copy's decision as SAE falls
let half = supply / 2
let before = time le t_fall
let index = floor(mean(before) * length(before)) - 1
let op_a = v(xa.op)[index]
let on_a = v(xa.on)[index]
let op_b = v(xb.op)[index]
let on_b = v(xb.on)[index]
let held_a = v(dout_a)[index]
let held_b = v(doutb_b)[index]
if on_a - op_a < half or held_a < half
  echo "Error: reset bench: copy A did not read INP high, OP $&op_a V, ON $&on_a V, DOUT $&held_a V as SAE falls"
  quit 1
end
if op_b - on_b < half or held_b < half
  echo "Error: reset bench: copy B did not read INN high, OP $&op_b V, ON $&on_b V, DOUTB $&held_b V as SAE falls"
  quit 1
end

* Take each node at the end of the SAE-low time
let reset_inp_op_v = v(xa.op)[last]
let reset_inp_on_v = v(xa.on)[last]
let reset_inp_fp_v = v(xa.fp)[last]
let reset_inp_fn_v = v(xa.fn)[last]
let reset_inn_op_v = v(xb.op)[last]
let reset_inn_on_v = v(xb.on)[last]
let reset_inn_fp_v = v(xb.fp)[last]
let reset_inn_fn_v = v(xb.fn)[last]

* Find the largest distance from VDD of each copy and of both
compose nodes_inp values $&reset_inp_op_v $&reset_inp_on_v $&reset_inp_fp_v $&reset_inp_fn_v
compose nodes_inn values $&reset_inn_op_v $&reset_inn_on_v $&reset_inn_fp_v $&reset_inn_fn_v
let reset_inp_mv = 1000 * vecmax(abs(supply - nodes_inp))
let reset_inn_mv = 1000 * vecmax(abs(supply - nodes_inn))
let reset_mv = reset_inp_mv
if reset_inn_mv > reset_mv
  let reset_mv = reset_inn_mv
end

* Print the figures, copy A as inp and copy B as inn
echo "reset_mv = $&reset_mv"
echo "reset_inp_mv = $&reset_inp_mv"
echo "reset_inn_mv = $&reset_inn_mv"
echo "reset_inp_op_v = $&reset_inp_op_v"
echo "reset_inp_on_v = $&reset_inp_on_v"
echo "reset_inp_fp_v = $&reset_inp_fp_v"
echo "reset_inp_fn_v = $&reset_inp_fn_v"
echo "reset_inn_op_v = $&reset_inn_op_v"
echo "reset_inn_on_v = $&reset_inn_on_v"
echo "reset_inn_fp_v = $&reset_inn_fp_v"
echo "reset_inn_fn_v = $&reset_inn_fn_v"
.endc
.end
