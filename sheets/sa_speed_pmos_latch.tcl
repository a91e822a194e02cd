# Double-tail comparator with a pMOS-input latch, study

# Input stage: tail, pair in four fingers, precharge of DP and DN
device MT nmos 100u 52.62 0.13u
device M1 nmos 50u 8.571 0.5u -fingers 4
device MR pmos 50u 70.5 0.13u

# Inverter of SAE for the reset switches
device MIP pmos 100u 70.5 0.13u
device MIN nmos 60u 37.88 0.13u

# Latch: pMOS inputs on DP and DN, cross-coupled pairs, reset switches
device MX pmos 100u 76.88 0.25u
device MK pmos 100u 76.88 0.25u
device ML nmos 100u 57.96 0.25u
device MS nmos 60u 37.88 0.13u

# SR latch NOR2 devices
device MQP pmos 100u 70.5 0.13u
device MQN nmos 60u 37.88 0.13u

figure pair_area um2 {2 * [dev M1 W] * [dev M1 L]}
