# Read-path periphery

# Set the supply of ss_hot, the corner this sheet is run at
figure VDD V {1.08}

# Estimate the loads
# C_BL is 18.8 fF of the extracted column, 7 to 14 fF of the amplifier's
# input and 3 fF of precharge and multiplexer. C_WL is 18 fF of wiring and
# 32 access gates of 0.15/0.5 um. C_SAE is four amplifiers' SAE inputs,
# 56 fF each extracted at ss_hot, with their switch gates and wiring.
figure C_BL fF {32e-15}
figure C_WL fF {37e-15}
figure C_SAE fF {225e-15}

# Size every switch and gate at full gate drive
# A pMOS at IC 58 and an nMOS at IC 60 need a VGS of about 1.07 V at
# ss_hot. A device in a stack of two carries twice the stack's current.

# Precharge and equalise, one set a column
device MPRE pmos 150u 58 0.13u
device MEQ pmos 50u 58 0.13u

# Column multiplexer, pMOS pass gate for read and nMOS for write
device MREAD pmos 100u 58 0.13u
device MWRITE nmos 300u 60 0.13u

# Write driver, two NAND2 and an inverter a bit
device MWDN nmos 600u 60 0.13u
device MWDP pmos 100u 58 0.13u
device MDINN nmos 30u 60 0.13u
device MDINP pmos 30u 58 0.13u

# Wordline driver, NAND2 and inverter a row
device MNANDN nmos 200u 60 0.13u
device MNANDP pmos 100u 58 0.13u
device MWLN nmos 400u 60 0.13u
device MWLP pmos 400u 58 0.13u

# Detector, a skewed inverter with a strong pMOS and a long weak nMOS, so
# that it trips high, and the sense-enable buffer behind it
# The weak nMOS stays at IC 85, because it sets the trip point that the
# detector's own sheet fits.
device MDETP pmos 200u 58 0.13u
device MDETN nmos 20u 85 0.5u
device MBUFN nmos 100u 60 0.13u
device MBUFP pmos 100u 58 0.13u
device MSAEN nmos 800u 60 0.13u
device MSAEP pmos 1600u 58 0.13u

# Gate drive left at VDD, which must not be negative
figure pmos_drive_spare mV {[fig VDD] + [dev MPRE VGS]}
figure nmos_drive_spare mV {[fig VDD] - [dev MWRITE VGS]}

# Current that each edge asks for within its time, against the row's ID.
# The times are budgets of the 2 ns read cycle at ss_hot, 0.8 ns of it
# with CLK low. A negative spare means the device is too small.
#   precharge   a bitline written to VSS back to VDD in 400 ps
#   write       a bitline from VDD to VSS through the stack and the
#               multiplexer in 300 ps
#   wordline    the wordline to half of VDD in 60 ps
#   sae         the sense enable to half of VDD in 80 ps
figure precharge_need uA {[fig C_BL] * [fig VDD] / 400e-12}
figure precharge_spare uA {[dev MPRE ID] - [fig precharge_need]}
figure write_need uA {[fig C_BL] * [fig VDD] / 300e-12}
figure write_spare uA {[parallel [expr {[dev MWDN ID] / 2}] [dev MWRITE ID]] - [fig write_need]}
figure wordline_need uA {[fig C_WL] * [fig VDD] / 2 / 60e-12}
figure wordline_rise_spare uA {[dev MWLP ID] - [fig wordline_need]}
figure wordline_fall_spare uA {[dev MWLN ID] - [fig wordline_need]}
figure sae_need uA {[fig C_SAE] * [fig VDD] / 2 / 80e-12}
figure sae_spare uA {[dev MSAEP ID] - [fig sae_need]}
