# The committed sizes with each Miller capacitor doubled, eight units where sizes.json has four.
# A prediction made with them must fail the agreement check against the committed netlist.
[Cc]
m = 8
