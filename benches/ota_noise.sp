letsample ota_noise: output noise of the ls_ota buffer in its loop, an estimate from .noise
* ls_ota in unity gain, biased by ls_bias, the ADC's 2 pF (kit MIM) directly on out with no
* resistance between them, ls_testgate off towards the tester's 50 pF. inp is held by a noiseless
* source at 0.2, 0.4 and 0.6 V. The noise at out is integrated from 10 kHz (the bin of a
* 1,024-sample record at 10 MS/s) to 100 GHz, the widest band an ADC can fold in.
* ngspice has no periodic noise analysis, so noise_uv is an estimate from .noise, one a level.
* Checks that the kit's poly resistors make noise: a res_high_po of the buffer's kind on a kit
* MIM alone must give kT/C (rnoise_ratio, measured over expected, within 10 %).
* KLU gives wrong .noise results, so the sparse solver is selected.
.options sparse

vdd vdd 0 {vdd}
vpd pdi 0 0
rpd pdi pd 100
xbias pd pbias vdd 0 ls_bias
xdut inp out out pbias pd vdd 0 ls_ota
xcadc1 out 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xcadc2 out 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
ven eni 0 dc 0
ren eni en 100
xtg out tline en vdd 0 ls_testgate
ctester tline 0 50p
vin inp 0 dc 0.4 ac 1

* resistor check: 20 kOhm of res_high_po on 1 pF of MIM, beside a plain resistor on the same MIM;
* both must give kT/C
vchk chk_s 0 dc 0 ac 1
xrchk chk_s chk 0 sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
xcchk chk 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
vref ref_s 0 dc 0 ac 1
rref ref_s ref 20k
xcref ref 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1

.control
* check that the poly resistors make noise
set nchk = -1
set nref = -1
destroy all
noise v(chk) vchk dec 20 1k 100g
set nchk = $&onoise_total
destroy all
noise v(ref) vref dec 20 1k 100g
set nref = $&onoise_total
let ratio = $nchk/$nref
if (ratio > 0.9) & (ratio < 1.1)
  echo "rnoise_ratio = $&ratio"
else
  echo "error: res_high_po gives $&ratio of a plain resistor's noise on the same capacitor"
  quit 1
end

* integrate the buffer's output noise at three input levels
foreach vv 0.2 0.4 0.6
  alter vin dc = $vv
  destroy all
  noise v(out) vin dec 20 10k 100g
  let nuv = -1
  let nuv = onoise_total*1e6
  if nuv > 0
    echo "case: inp at $vv V (estimate from .noise)"
    echo "noise_uv = $&nuv"
  else
    echo "error: no noise figure at $vv V"
    quit 1
  end
end
.endc
.end
