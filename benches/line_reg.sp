havenref line regulation from 1.0 to 1.32 V at every trim code
.include $ROOT/circuit/havenref.sp
.option method=gear reltol=1e-4

* START AT THE CORNER'S SUPPLY, THEN STEP FROM 1.0 TO 1.32 V, 40 US PER PLATEAU
vdd vdd 0 pwl(0 0 10u {vdd} 60u {vdd} 61u 1.0 100u 1.0 101u 1.08 140u 1.08 141u 1.16 180u 1.16 181u 1.24 220u 1.24 221u 1.32 260u 1.32)
ven enx 0 pwl(0 0 10u {vdd} 60u {vdd} 61u 1.0 100u 1.0 101u 1.08 140u 1.08 141u 1.16 180u 1.16 181u 1.24 220u 1.24 221u 1.32 260u 1.32)
ren enx en 10k

* TRIM STRAPS
* Each pin is tied to VDD or VSS through 10 kOhm, and the strap not used is opened to 1 TOhm.
rt0h vdd t0 1e12
rt0l t0 0 10k
rt1h vdd t1 1e12
rt1l t1 0 10k
rt2h vdd t2 10k
rt2l t2 0 1e12

* LOADS
cref vref 0 10p
viref iref irefx 0
vload irefx 0 0.6

xdut vdd 0 en t0 t1 t2 vref iref havenref

* The nominal code runs first and gives the curve and the IREF figure. The judged figure is the
* worst of the eight codes, and a code that does not run makes it 1000.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vref) i(viref)
set worst = 0
set worst_code = -1
set every_code_runs = 1
foreach code 4 0 1 2 3 5 6 7
  let c = $code
  foreach bit 0 1 2
    let b = floor(c / 2^$bit) - 2 * floor(c / 2^($bit + 1))
    let high = 1e4 + (1 - b) * 1e12
    let low = 1e4 + b * 1e12
    alter rt{$bit}h = $&high
    alter rt{$bit}l = $&low
  end
  tran 0.1u 260u
  meas tran vcorner avg v(vref) from=50u to=60u
  meas tran v100 avg v(vref) from=90u to=100u
  meas tran v108 avg v(vref) from=130u to=140u
  meas tran v116 avg v(vref) from=170u to=180u
  meas tran v124 avg v(vref) from=210u to=220u
  meas tran v132 avg v(vref) from=250u to=260u
  meas tran i100 avg i(viref) from=90u to=100u
  meas tran i132 avg i(viref) from=250u to=260u
  let vmax = max(max(max(v100, v108), max(v116, v124)), v132)
  let vmin = min(min(min(v100, v108), min(v116, v124)), v132)
  let regulation = (vmax - vmin) / 0.32 * 1000
  let running = (vmin gt 0.3) * (vmax lt 0.7) * (i100 gt 0.3e-6) * (i132 lt 3e-6)
  if running = 0
    let regulation = 1000
    set every_code_runs = 0
  end
  echo "vref_mv_per_v_code$code = $&regulation"
  let above = regulation - $worst
  if above gt 0
    set worst = "$&regulation"
    set worst_code = $code
  end

  * NOMINAL CODE
  if c = 4
    let iref_pct_per_v = (i132 - i100) / i100 / 0.32 * 100
    echo "vref_mv_per_v_nominal = $&regulation"
    echo "vref_corner_vdd_v = $&vcorner"
    echo "vref_1v0_v = $&v100"
    echo "vref_1v32_v = $&v132"
    echo "iref_pct_per_v = $&iref_pct_per_v"
    set plateaus = ( $&v100 $&v108 $&v116 $&v124 $&v132 )
    setplot new
    let supply = 1.0 + 0.08 * vector(5)
    let vref = vector(5)
    let k = 0
    foreach plateau $plateaus
      let vref[k] = $plateau
      let k = k + 1
    end
    setscale supply
    wrdata line_reg.dat vref
  end
end
echo "vref_mv_per_v = $worst"
echo "worst_code = $worst_code"
echo "running = $every_code_runs"
.endc
.end
