# The committed sizes with the second-stage devices at 5 fingers where sizes.json has 20, so the
# prediction runs them at about half the gm/ID of the circuit. It must fail the agreement check
# against the committed netlist.
[M12]
w = 7.5
nf = 5

[M13]
w = 7.5
nf = 5
