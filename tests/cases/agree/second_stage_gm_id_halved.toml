# The committed sizes with the second-stage devices at 6 fingers where sizes.json has 23, so the
# prediction runs them at about half the gm/ID of the circuit. It must fail the agreement check
# against the committed netlist.
[M12]
w = 9.0
nf = 6

[M13]
w = 9.0
nf = 6
