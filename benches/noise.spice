noise: read noise with CDS and 100 us between the samples, an estimate from .noise plus kT/C, not a transient
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=3.3 vddd=1.2
.include column.spice
.include rows1to7_idle.spice

* row 0 out of reset, no light (DR-4)
Vsel0 sel0 0 {vddd}
Vrst0 rst0 0 0
Vbhold bhold 0 {vddd}   $ VBP held (DR-7)
Vshr shr 0 0            $ open
Vshs shs 0 {vddd}       $ closed: HS tracks COL
Vtstep tstep 0 0
* DC paths for .op: noiseless 1e15 H, open above 0.05 Hz
Lcf pd0 xarr.xpix0.out 1e15
Lvbp xcore.xbias.nbp vbp 1e15
Lhr col hr 1e15
Iin pd0 0 dc 0 ac 1
* kelvin; the bench photodiode's dark current (benches/photodiode.spice)
Btempk tempk 0 V = temper + 273.15
Bidark idark_t 0 V = {idark} * pow(2, (temper - 27) / 8)

.control
op
echo "v_pd0_op = $&v(pd0)"
echo "v_col_op = $&v(col)"
set tk = "$&v(tempk)"
set idk = "$&v(idark_t)"

* gain to HS at 1 kHz; sampled noise bandwidth
ac dec 40 10 1e9
meas ac zt find vm(hs) at=1e3
let gq = zt * 2 * pi * 1e3
set gq = "$&gq"
let cg_ac = gq * 1.602176634e-19 * 1e6
echo "cg_uv_per_e_ac = $&cg_ac"
let f = real(frequency)
let n = length(f)
let hn2 = (vm(hs) * 2 * pi * f / gq)^2
let nbw = mean((f[1, n - 1] - f[0, n - 2]) * (hn2[1, n - 1] + hn2[0, n - 2]) / 2) * (n - 1)
let nbw_mhz = nbw / 1e6
echo "noise_bw_mhz = $&nbw_mhz"

* CDS weight 4 sin^2(pi f T), T = 100 us: on a linear grid of 100 points a period over 50 Hz..10.05 kHz
* (one period), at its mean of 2 above (0.1% in power against an exact integral); below 50 Hz it is < 1e-3.
noise v(hs) Iin lin 101 50 10050 1
setplot noise1
set filetype = binary
write noise_low.raw
let f = real(frequency)
let n = length(f)
let w = 4 * sin(pi * f * 100e-6)^2
let sw = onoise_spectrum^2 * w
let ilo = mean((f[1, n - 1] - f[0, n - 2]) * (sw[1, n - 1] + sw[0, n - 2]) / 2) * (n - 1)
let wmean = mean((f[1, n - 1] - f[0, n - 2]) * (w[1, n - 1] + w[0, n - 2]) / 2) * (n - 1) / (f[n - 1] - f[0])
echo "cds_weight_mean = $&wmean"
set ilo = "$&ilo"
noise v(hs) Iin dec 40 10050 1e9 1
setplot noise4
set ihi = "$&onoise_total"
echo "* chain at HS, 10.05 kHz to 1 GHz, weight 2" > noise_devices.txt
print all >> noise_devices.txt

* buffers: OUTN with its reset sample held, 1 kHz to 1 GHz, unweighted, counted twice
noise v(outn) Iin dec 40 1e3 1e9 1
setplot noise6
set ibuf = "$&onoise_total"
echo "* buffer at OUTN, 1 kHz to 1 GHz" >> noise_devices.txt
print all >> noise_devices.txt

* read noise: the CDS-weighted chain and both buffers, over the gain
let qg = 1.602176634e-19 * $gq
echo "charge_gain_v_per_e = $&qg" >> noise_devices.txt
let icds = $ilo + 2 * $ihi^2
let ib = $ibuf^2
let cds_e = sqrt(icds) / qg
let buf_e = sqrt(2 * ib) / qg
let ktc_e = sqrt(2 * 1.380649e-23 * $tk / 1p) / qg
let read_noise_e = sqrt(icds + 2 * ib) / qg
echo "noise_chain_cds_e = $&cds_e"
echo "noise_buffers_e = $&buf_e"
echo "ktc_two_holds_e = $&ktc_e"
echo "read_noise_e = $&read_noise_e"
echo "read_noise_e = $&read_noise_e" >> noise_devices.txt
* dark shot noise in 100 us, printed apart (LR-3), by the bench photodiode's dark-current law
let dark_e = sqrt($idk * 100e-6 / 1.602176634e-19)
echo "dark_shot_e = $&dark_e"
.endc
.end
