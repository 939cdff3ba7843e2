* Small macro for the wire-load test: two blocks in a chain and a damped capacitor
.subckt top vdd vss in out
XA vdd vss in mid blk_a
XB vdd vss mid out blk_b
XC vdd dmp cap_cmim w=10u l=10u
XR dmp vss vss rsil w=2u l=4u b=0 m=1
.ends top
