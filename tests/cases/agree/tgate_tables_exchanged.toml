# The committed sizes of the input switch with the NMOS and PMOS types exchanged, so that the
# prediction reads the PMOS table at the NMOS's bias and the NMOS table at the PMOS's. It must fail
# the agreement check against the netlist.
[input_n]
type = "pfet_01v8_lvt"

[input_p]
type = "nfet_01v8_lvt"
