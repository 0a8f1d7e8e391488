.subckt ring outp outn pgate ntail vdd vss node_cap_scale=1

* STAGES
* Stage four feeds stage one crossed, which gives the loop its one inversion.
x1 outn outp s1p s1n pgate ntail vdd vss delay_cell
x2 s1p s1n s2p s2n pgate ntail vdd vss delay_cell
x3 s2p s2n s3p s3n pgate ntail vdd vss delay_cell
x4 s3p s3n outp outn pgate ntail vdd vss delay_cell

* WIRE ESTIMATES
* node_cap_scale stands in for extraction until the core is drawn. A stage node
* carries about node_cap of its own, as the ring's frequency sees it, and the
* scale adds (node_cap_scale - 1) of that to every one of the eight.
.param node_cap = 310e-15
.param added = {(node_cap_scale - 1) * node_cap}
cw1p s1p vss {3e-15 + added}
cw1n s1n vss {3e-15 + added}
cw2p s2p vss {3e-15 + added}
cw2n s2n vss {3e-15 + added}
cw3p s3p vss {3e-15 + added}
cw3n s3n vss {3e-15 + added}
cwoutp outp vss {5e-15 + added}          $ longer run to the two output buffers
cwoutn outn vss {5e-15 + added}
cwpgate pgate vss 5f
cwntail ntail vss 5f
.ends
