# Double-tail latch comparator study

# Input stage: tail, pair in four fingers, precharge of DP and DN
device MT nmos 200u 63.14 0.13u
device M1 nmos 100u 17.14 0.5u -fingers 4
device MR pmos 50u 70.5 0.13u

# Inverter of SAE for the latch's tail
device MIP pmos 100u 70.5 0.13u
device MIN nmos 60u 37.88 0.13u

# Latch: tail, switches on DP and DN, cross-coupled pairs
device MU pmos 400u 70.5 0.13u
device MS nmos 100u 28.98 0.25u
device ML nmos 100u 57.96 0.25u
device MK pmos 200u 153.76 0.25u

# SR latch NOR2 devices
device MQP pmos 100u 70.5 0.13u
device MQN nmos 60u 37.88 0.13u

figure pair_area um2 {2 * [dev M1 W] * [dev M1 L]}
