* AC gain and bandwidth of the amplifier alone

.control
set num_threads=1
save v(lap) v(lan) v(inp) v(inn) v(srcp) v(srcn)
op
ac dec 40 1k 20G

* gain over the input pins
* The front end's own rows already hold the pole of its output resistance with a 50 fF load, so
* the amplifier's gain is taken from its pins and the gain from the source is printed beside it.
let gain = (v(lap) - v(lan))/(v(inp) - v(inn))
let gmag = abs(gain)
meas ac gmid find gmag at=100e6
let gaindb = 20*log10(gmid)
let sgain = (v(lap) - v(lan))/(v(srcp) - v(srcn))
let smag = abs(sgain)
meas ac smid find smag at=100e6
let sgaindb = 20*log10(smid)

* upper -3 dB edges, if the run reaches them
let edge = gmid/sqrt(2)
if gmag[length(gmag)-1] lt edge
  meas ac bw when gmag=edge fall=last
  let bwghz = bw/1e9
else
  echo "still above -3 dB at 20 GHz: the run length is printed as a lower bound"
  let bwghz = 20
end
let sedge = smid/sqrt(2)
if smag[length(smag)-1] lt sedge
  meas ac sbw when smag=sedge fall=last
  let sbwghz = sbw/1e9
else
  let sbwghz = 20
end
meas ac gpeak max gmag from=1e6 to=20e9
let peakdb = 20*log10(gpeak/gmid)
echo "gain_db = $&gaindb"
echo "bw_ghz = $&bwghz"
echo "peaking_db = $&peakdb"
echo "source_gain_db = $&sgaindb"
echo "source_bw_ghz = $&sbwghz"
.endc
