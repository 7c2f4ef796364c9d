# The committed sizes of the input switch with its PMOS at half its width, 27 fingers where
# design/tgate/sizes.json has 54. At 1.25 V the NMOS is nearly off and the PMOS sets the
# on-resistance, so a prediction made with them must fail the agreement check against the netlist.
[input_p]
w = 40.5
nf = 27
