* One 1u x 23u rppd unit fed with 1 uA, whose noise is compared with 4kTR
.include models.sp
.temp 27
iin 0 a dc 1u ac 1
xr a 0 0 rppd w=1u l=23u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let r = v(a) / 1u
echo "r_ohm = $&r"
noise v(a) iin dec 1 10 1meg
setplot noise1
let density = onoise_spectrum
wrdata rppd_noise.dat density
.endc
.end
