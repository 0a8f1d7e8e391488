.subckt ring outp outn pgate ntail vdd vss

* STAGES
* Stage four feeds stage one crossed, which gives the loop its one inversion.
x1 outn outp s1p s1n pgate ntail vdd vss delay_cell
x2 s1p s1n s2p s2n pgate ntail vdd vss delay_cell
x3 s2p s2n s3p s3n pgate ntail vdd vss delay_cell
x4 s3p s3n outp outn pgate ntail vdd vss delay_cell

* WIRE ESTIMATES
cw1p s1p vss 3f
cw1n s1n vss 3f
cw2p s2p vss 3f
cw2n s2n vss 3f
cw3p s3p vss 3f
cw3n s3n vss 3f
cwoutp outp vss 5f                        $ longer run to the two output buffers
cwoutn outn vss 5f
cwpgate pgate vss 5f
cwntail ntail vss 5f
.ends
