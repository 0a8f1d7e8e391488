.subckt ring outp outn pgate ntail vdd vss

* STAGES
* Stage four feeds stage one crossed, which gives the loop its one inversion.
x1 outn outp s1p s1n pgate ntail vdd vss delay_cell
x2 s1p s1n s2p s2n pgate ntail vdd vss delay_cell
x3 s2p s2n s3p s3n pgate ntail vdd vss delay_cell
x4 s3p s3n outp outn pgate ntail vdd vss delay_cell
* The row is drawn in ring_core, whose extraction gives the wiring.
.ends
