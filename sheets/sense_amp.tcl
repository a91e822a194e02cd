# StrongARM sense amplifier

# Input pair, four fingers a device for the ABBA row
device M1 nmos 40u 24.86 1u -fingers 4

# M1 while the bitlines develop, at VEFF near zero, with the same W
device M1D nmos 0.72u 0.446 1u -fingers 4

# Tail, both devices' current at VGS near VDD
device MT nmos 80u 274 0.5u

# Cross-coupled latch, M3 in four fingers so that the layout can split
# each device into two halves of a cross-quad
device M3 nmos 40u 3.203 0.5u -vsb 0.5 -fingers 4
device M5 pmos 40u 7.656 0.25u

# Reset switches of OP and ON, and of FP and FN
device M7 pmos 50u 70.5 0.13u
device M9 pmos 10u 94.05 0.5u

# SR latch NAND2 devices
device MN nmos 60u 37.9 0.13u
device MP pmos 50u 70.5 0.13u

include sense_amp_figures.tcl
