rppd thermal noise in .noise
* ----------------------------------------------------------------------------
* rppd_noise.sp    Thermal noise of an rppd resistor in .noise
* ----------------------------------------------------------------------------
* The rppd value is read from a 1 uA test current, then its open-circuit
* noise voltage is compared with sqrt(4 k T R) by the test that runs this.

.lib cornerRES.lib res_typ
.temp 27

itest 0 out dc 1u ac 1
xr out 0 0 rppd w=1u l=3.7u

.control
set num_threads=1
op
let r_rppd = v(out)/1e-6
print r_rppd
alter itest dc=0
noise v(out) itest lin 3 1e9 5e9
setplot previous
let vn = onoise_spectrum
print vn[1]
.endc

.end
