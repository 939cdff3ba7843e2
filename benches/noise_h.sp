okarange-tia input-referred noise, range H
.param rng=1
.include benches/fixture.inc
Ipd vdd in dc 50u ac 1

.control
set num_threads=1
op

* integrate 10 MHz to 2 GHz
noise v(outp,outn) Ipd dec 50 10meg 2g 1
let inua = inoise_total*1e6
print inua
echo "in_rms_ua = $&inua"
.endc
.end
