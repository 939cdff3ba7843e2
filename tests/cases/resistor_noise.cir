kit resistor noise against 4kTR
.lib cornerRES.lib res_typ
.temp 27
XRP a 0 0 rppd w=4u l=2.8u b=0 m=1
XRH c 0 0 rhigh w=0.5u l=20u b=0 m=1
IP 0 a dc 0 ac 1
IH 0 c dc 0 ac 1

.control
set num_threads=1
op

* resistance from AC at 1 kHz, both sources driving
ac lin 1 1k 1k
let rp = real(v(a))
let rh = real(v(c))
echo "rp_ohm = $&rp"
echo "rh_ohm = $&rh"

* output noise density of each resistor
noise v(a) IP lin 2 1e8 1e9 1
setplot noise1
let np = onoise_spectrum[0]
echo "rp_noise = $&np"
noise v(c) IH lin 2 1e5 1e6 1
setplot noise3
let nh = onoise_spectrum[0]
echo "rh_noise = $&nh"
.endc
.end
