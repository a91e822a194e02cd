Sense amplifier input offset after a previous decision, one Monte Carlo sample

.param vdd=1.2

* Shortest SAE-low time of the read path, its 1 ns clock low phase, which CLK to SAE only lengthens
.param sae_low=1n

* Previous input, beyond the bisection's 128 mV so that it always decides
.param previous=150m

* Time for the previous decision, which the slowest cell needs to set DOUT
.param first_high=8n

* Decision window of the evaluation under test
.param window=8n

* Times of the SAE edges and of the window
.param t_fall={100p + first_high}
.param t_second={t_fall + sae_low}
.param t_closed={t_second + window}
.param t_end={t_closed + 50p}
.csparam supply={vdd}
.csparam previous={previous}
.csparam window={window}
.csparam t_fall={t_fall}
.csparam t_second={t_second}
.csparam t_end={t_end}

* Supply and sense enable, high for the previous decision and again
* after the SAE-low time
Vdd vdd 0 {vdd}
Vsae sae 0 pwl(0 0 100p 0 120p {vdd} {t_fall} {vdd} {t_fall + 20p} 0 {t_second} 0 {t_second + 20p} {vdd})

* Move the input difference from the previous one to the step's value
* in the first 100 ps of the SAE-low time, as the precharge does
Vprevious prior 0 0
Vstep step 0 0
Vshift shift 0 pwl(0 0 {t_fall} 0 {t_fall + 100p} 1)
Bdiff diff 0 v=v(prior) + (v(step) - v(prior)) * v(shift)

* Split the input difference about VDD
Einp inp vdd diff 0 0.5
Einn inn vdd diff 0 -0.5

* Amplifier with a flip-flop's D input and its wire on each output
Xdut inp inn sae dout doutb vdd 0 sense_amp
Cdout dout 0 5f
Cdoutb doutb 0 5f
.ic v(dout)=0 v(doutb)={vdd}

* Distance of OP and ON within the window, which stops a run
* The window closes 50 ps before the run ends. A stop met on a run's
* last point leaves ngspice's pause pending, and the next run then ends
* at its first point, before this gate opens.
Vopen open 0 pwl(0 0 {t_second} 0 {t_second + 1p} 1 {t_closed} 1 {t_closed + 1p} 0)
Bdecided decided 0 v=v(open) * abs(v(xdut.op) - v(xdut.on))

.control
set num_threads=1
let longest = 0
let side = 0

* Bisect after a previous decision of each sign
while side < 2
  if side = 0
    alter Vprevious dc = previous
  else
    alter Vprevious dc = -previous
  end
  let low = -0.128
  let high = 0.128
  let step = 0

  * Halve the interval on each decision
  * Steps of up to 50 ps gave the same offsets as 5 ps within one
  * bisection step, at a sixth to a tenth of the time.
  while step < 12
    let middle = (low + high) / 2
    alter Vstep dc = middle
    delete all
    stop when v(decided) > 0.6
    tran 5p $&t_end 0 50p
    let last = length(time) - 1

    * Refuse a run that stopped before the second SAE
    let stopped = time[last]
    if stopped < t_second
      echo "Error: offset bench: the run stopped at $&stopped s, before the second SAE"
      quit 1
    end

    * Check the previous decision as SAE falls
    let before = time le t_fall
    let index = floor(mean(before) * length(before)) - 1
    let split = v(xdut.on)[index] - v(xdut.op)[index]
    let held = v(dout)[index]
    if side = 1
      let split = -split
      let held = supply - held
    end
    if split < supply / 2 or held < supply / 2
      let held_op = v(xdut.op)[index]
      let held_on = v(xdut.on)[index]
      let held_dout = v(dout)[index]
      echo "Error: offset bench: the previous decision did not finish, OP $&held_op V, ON $&held_on V, DOUT $&held_dout V as SAE falls"
      quit 1
    end

    * Keep the longest evaluation, a run without a decision as the window
    let evaluation = stopped - t_second
    if evaluation > window
      let evaluation = window
    end
    if evaluation > longest
      let longest = evaluation
    end

    * Take the side that OP and ON lean to at the stop
    * OP falls when the amplifier takes INP as the higher input. A run
    * that has not decided in the window counts by the side that OP and
    * ON lean to.
    if v(xdut.on)[last] > v(xdut.op)[last]
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end
  if side = 0
    let after_high = (low + high) / 2 * 1000
  else
    let after_low = (low + high) / 2 * 1000
  end
  let side = side + 1
end

* Print both offsets, their difference and the one farther from zero
* An offset at either end of the range means that the decision never
* turned inside it.
let history = after_high - after_low
let offset = after_high
if abs(after_low) > abs(after_high)
  let offset = after_low
end
let longest_ns = longest * 1e9
echo "offset_after_high_mv = $&after_high"
echo "offset_after_low_mv = $&after_low"
echo "offset_history_mv = $&history"
echo "offset_mv = $&offset"
echo "offset_longest_run_ns = $&longest_ns"
.endc
.end
