.subckt ring_core outp outn ntail vref nbias vdd vss

* RING, REPLICA AND AMPLIFIER
xring outp outn pgate ntail vdd vss ring
xrep vrep pgate ntail vdd vss replica_cell
xamp vrep vref pgate nbias vdd vss replica_amp
.ends
