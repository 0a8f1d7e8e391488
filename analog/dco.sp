.subckt dco b3 b2 b1 b0 f7 f6 f5 f4 f3 f2 f1 f0 outp outn vdd vss

* CONTROL PATH
xbias nbias vref vdd vss bias_ref
xband b3 b2 b1 b0 nbias iin vdd vss band_dac
xfine f7 f6 f5 f4 f3 f2 f1 f0 nbias iin vdd vss fine_dac
xvtoi iin ntail vdd vss vtoi

* OSCILLATOR
xcore outp outn ntail vref nbias vdd vss ring_core

* WIRE ESTIMATES
cwnbias nbias vss 5f                      $ runs to both DACs and the amplifier
cwvref vref vss 2f
cwiin iin vss 3f
.ends
