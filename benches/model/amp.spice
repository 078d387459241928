model amp: the CTIA amplifier open loop on the bias block, its gain and input capacitance over the swing
.param vsv=0.28 tgt=1.5
Vvdd vdd 0 {vdd}
Vvs vs 0 {vsv}
Ibias vdd ibias 5u
Vbhold bhold 0 0
Xbias ibias vs bhold vbp vcp vcn ibn ibp vdd 0 bias
Vcol col 0 1.0
Xload col ibn vdd 0 col_load

Xamp in out vs vbp vcp vcn vdd 0 ctia_amp
* DC servo through 1 GH holds out at tgt, open at 1 Hz; clamped so that it cannot latch
Esrv ns 0 vol='max(v(vs) + 0.4, min(v(vs) + 1.2, v(vs) + 0.8 + 100*(v(out) - tgt)))'
Lsrv ns in 1e9
Vac nac 0 dc 0 ac 1
Cac nac in 1
* at 100 kHz M1's drain still swings with M1's own gain, as at DC: Cgd1's Miller share is in cin

.control
foreach t 0.8 0.9 1.0 1.2 1.4 1.6 1.8 2.0 2.2 2.4 2.5 2.6 2.7 2.8 2.9 3.0 3.1 3.2 3.3 3.4 3.5 3.6
  alterparam tgt = $t
  reset
  ac dec 1 1 100k
  let a0 = abs(v(out)[0])
  let cin = abs(imag(i(vac)[5])) / (2 * pi * 100k)
  echo "amp $t $&a0 $&cin"
end
.endc
.end
