# Fast StrongARM study

# Tail at VGS near VDD
device MT nmos 400u 63.14 0.13u

# Input pair, four fingers a device
device M1 nmos 200u 34.29 0.5u -fingers 4

# Cross-coupled latch, odd finger counts
device M3 nmos 200u 21.33 0.5u -fingers 3
device M5 pmos 200u 94.05 0.5u -fingers 3

# Reset switches of OP and ON, and of FP and FN
device M7 pmos 50u 70.5 0.13u
device M9 pmos 30u 70.5 0.13u

# SR latch NAND2 devices
device MN nmos 60u 37.88 0.13u
device MP pmos 50u 70.5 0.13u

figure pair_area um2 {2 * [dev M1 W] * [dev M1 L]}
