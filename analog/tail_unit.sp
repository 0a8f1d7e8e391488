.subckt tail_unit drain gate vss

* Every tail current of the oscillator is built from this unit: ten in a ring cell,
* 24 in the replica and ten in the ntail diode, so the copies match by construction.
* The long device keeps its flicker low, and the resistor divides the rest by (1 + gm*R)^2.
* The resistor is sized at the slow, hot corner's top band (about 105 uA a unit, res high),
* where the drop must leave the device Vdsat + 50 mV under the ring's lowest tail node.
xm drain gate source vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr source vss vss sky130_fd_pr__res_high_po w=1.41 l=6.7  $ about 1.6 kOhm, 0.1 V at 60 uA at tt
.ends
