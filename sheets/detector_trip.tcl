# Replica bitline detector, trip point

# Set the skewed inverter at its trip point
device MP pmos 11.65u 4.464 0.13u
device MN nmos 11.65u 50.89 0.5u

# Take the trip depth below VDD as the pMOS's VSG
figure trip_depth mV {-[dev MP VGS]}
figure trip_point V {[dev MN VGS]}
figure supply_at_trip V {[dev MN VGS] - [dev MP VGS]}
