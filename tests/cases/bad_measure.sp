@HEAD@
* A planted failure: a measure on an output edge that never comes.
VIN_A A 0 0
.control
tran 1p 100p
meas tran never trig v(Y) val=0.9 rise=1 targ v(Y) val=0.9 fall=1
echo "DOCAP never $&never"
.endc
.end
