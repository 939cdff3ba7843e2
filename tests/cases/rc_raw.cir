* RC low-pass for the raw-file reader tests
V1 in 0 DC 1 AC 1
R1 in out 1k
C1 out 0 1p IC=0

.control
set num_threads=1

* write the transient in both formats
tran 2p 5n uic
write rc_tran_binary.raw v(in) v(out)
set filetype=ascii
write rc_tran_ascii.raw v(in) v(out)

* write the AC sweep in both formats
ac dec 10 1e6 1e11
write rc_ac_ascii.raw v(out)
set filetype=binary
write rc_ac_binary.raw v(out)

* append both plots to one file
set appendwrite
setplot tran1
write rc_both.raw v(in) v(out)
setplot ac1
write rc_both.raw v(out)
.endc
.end
