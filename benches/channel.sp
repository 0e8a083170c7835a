romslice channel bench: 10 clocks at -50 mV, 10 at +50 mV, 100 alternating -10/+10 mV
.include benches/parts/channel.inc
.end
