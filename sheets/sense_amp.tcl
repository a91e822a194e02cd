# StrongARM sense amplifier

# Tail, both devices' current while M3 and M4 conduct, at tt
device MT nmos 480u 75.8 0.13u

# Input pair at its current while M3 and M4 conduct, four fingers a
# device for the cross-quad rows
device M1 nmos 240u 11.6 0.25u -fingers 4

# M1 while the bitlines develop, at VEFF near zero, with the same W
device M1D nmos 10u 0.4832 0.25u -fingers 4

# Cross-coupled latch, two fingers a device for the cross-quad rows
device M3 nmos 240u 17.72 0.35u -vsb 0.36 -fingers 2
device M5 pmos 240u 92.25 0.25u -fingers 2

# Reset switches of OP and ON, and of FP and FN, which must restore them
# within 1 ns of SAE low at ss_hot
device M7 pmos 50u 51.6 0.35u
device M9 pmos 50u 38.5 0.25u

# Equalisers of OP with ON, and of FP with FN. ME must leave OP and ON
# less than 1 mV apart after 1 ns of SAE low at ss_hot.
device ME pmos 50u 51.6 0.35u
device MF pmos 50u 70.5 0.5u

# Inverters on OP and ON
device MIN nmos 20u 12.6 0.13u
device MIP pmos 20u 14.1 0.13u

# NOR2 SR latch devices
device MQN nmos 40u 12.6 0.13u
device MQP pmos 40u 14.1 0.13u

include sense_amp_figures.tcl
