havenref supply dips with EN tied high, into 10 pF
.include $ROOT/circuit/havenref.sp
.option method=gear reltol=1e-4 trtol=1
.param dip=0 hold=1u

* SUPPLY UP, A DIP AT 150 US, THEN 20 US BACK UP; EN AND TRIM2 TIED TO THE SUPPLY
* The supply detector stays set through a short dip, since only EN falling clears it, so the
* loops restart from whatever the dip left behind.
vdd vdd 0 pwl(0 0 20u {vdd} 150u {vdd} 151u {dip} {151u+hold} {dip} {171u+hold} {vdd})
ren vdd en 10k
rt2 vdd t2 10k
rt1 t1 0 10k
rt0 t0 0 10k

* LOADS
cref vref 0 10p
viref iref irefx 0
vload irefx 0 0.6

xdut vdd 0 en t0 t1 t2 vref iref havenref

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TO 0 V FOR 1 AND 10 US
foreach hold 1u 10u
  alterparam dip = 0
  alterparam hold = $hold
  reset
  save v(vdd) v(vref)
  tran 0.2u 400u 0 0.5u
  set fname = "supply_dip_0v_{$hold}.dat"
  wrdata $fname vdd vref
  destroy all
end

* TO 0.2 V FOR 10 US
alterparam dip = 0.2
alterparam hold = 10u
reset
save v(vdd) v(vref)
tran 0.2u 400u 0 0.5u
wrdata supply_dip_0v2_10u.dat vdd vref
.endc
.end
