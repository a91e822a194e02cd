# Replica bitline detector, trip point

# Skewed inverter XDETP and XDETN at its trip point at tt
# ID and the ICs are those at which the drawn widths, 1.84 and 0.22 um,
# give VGS that add up to the 1.2 V supply.
device MP pmos 11.65u 4.464 0.13u
device MN nmos 11.65u 50.89 0.5u

# Take the trip depth below VDD as the pMOS's VSG
figure trip_depth mV {-[dev MP VGS]}
figure trip_point V {[dev MN VGS]}
figure supply_at_trip V {[dev MN VGS] - [dev MP VGS]}
