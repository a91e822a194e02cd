# StrongARM sense amplifier figures

# Supply and the design target of the offset
figure VDD V {1.2}
figure offset_target mV {0.007}

# Summed drawn gate area of both input devices
figure pair_area um2 {2 * [dev M1 W] * [dev M1 L]}

# Common-source node at the start of evaluation, and the tail's room
figure tail_level V {[fig VDD] - [dev M1 VGS]}
figure tail_spare mV {[fig tail_level] - [dev MT VDSAT]}

# Gain before the latch decides. The pair leaves saturation as soon as
# M3 and M4 take its current, because VT3 + VDSAT1 + VDD - VGS1 exceeds
# VDD, and in triode its current moves by dVin / VEFF1 of itself. OP and
# ON fall by VT5 before the pMOS latch turns on, so the differential there
# is VT5 / VEFF1 of the input. M1's row is the pair at its current while
# M3 and M4 conduct.
figure latch_gain V/V {abs([dev M5 VT]) / [dev M1 VEFF]}

# The pMOS latch and the switches add little, and the tool does not model
# the time at which they act, so these two are measured: one group's
# mismatch at a time at tt, 16 seeds, in the front study's sizing "sheet"
# (tclsh scripts/sa_front.tcl sheet). latch_p_gain is dVGS of M5 over the
# pMOS latch's share of 0.393 mV, offset_rest the share of the switches,
# tail and gates.
figure latch_p_gain V/V {10.57}
figure offset_rest mV {0.00054}

# Input-referred offset, 1 sigma: the pair, each latch pair through its
# gain, and the rest
figure offset_pair mV {[dev M1 dVGS]}
figure offset_latch_n mV {[dev M3 dVGS] / [fig latch_gain]}
figure offset_latch_p mV {[dev M5 dVGS] / [fig latch_p_gain]}
figure offset_sigma mV {sqrt(pow([fig offset_pair], 2) + pow([fig offset_latch_n], 2) + pow([fig offset_latch_p], 2) + pow([fig offset_rest], 2))}

# Room under the design target; below zero the target is not met
figure offset_room mV {[fig offset_target] - [fig offset_sigma]}

# Input capacitance while the bitlines develop. SAE is low, the tail is off
# and TAIL sits near VDD - VT, so the pair is near VEFF = 0. Row M1D is M1
# at that point. Its gate sees Cgs, Cgb and the drain overlap to FP, which
# M9 holds at VDD; the overlap is Cgs less its intrinsic part.
figure input_cap fF {2 * [dev M1D Cgs] - [dev M1D Cgsi] + [dev M1D Cgb]}

# Resolution time, a rough estimate to set against the bench. FP falls by
# VT3 and OP by VT5 on the pair's current, then the latch regenerates from
# latch_gain times the input to VDD/2 with the time constant of OP. OP
# carries the gates of M4, M6 and one inverter, and FP the gate of M3;
# junctions and wiring are left out, so the estimate is low.
figure input_step mV {0.06}
figure op_cap fF {[dev M3 Cgs] + [dev M5 Cgs] + [dev MIN Cgs] + [dev MIP Cgs]}
figure fall_time ps {([dev M3 Cgs] * [dev M3 VT] + [fig op_cap] * abs([dev M5 VT])) / [dev M1 ID]}
figure regeneration_tau ps {[fig op_cap] / ([dev M3 gm] + [dev M5 gm])}
figure resolution ps {[fig fall_time] + [fig regeneration_tau] * log([fig VDD] / 2 / ([fig latch_gain] * [fig input_step]))}
