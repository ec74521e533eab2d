letsample adc_kick: the ADC's sampling kick at out
* Two copies of ls_core run from the same sources. On each out the ADC's 2 pF (two kit MIM units)
* connects through a kit nfet as hold begins and is precharged through a second nfet during track.
* The kick copy's capacitor holds the far end of the range: 0.6 V while the chain samples 0.2 V
* (period 3), then 0.2 V while it samples 0.6 V (period 6). The reference copy's capacitor holds
* the sampled level, so its out carries the same switch edges without the kick.
* The ADC's switch is driven from a replica of the chain's clock path, whose main gate carries a
* ls_switch, through a kit inverter: it closes a little after hold begins, never before.
.include netlist/ls_core.spice
.options reltol=1e-5
.csparam vdd_half={vdd/2}

* run the clock, hold pd low and step the rail
vdd vdd 0 {vdd}
vclk clk_s 0 PULSE(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
vpd pd_s 0 0
vrail rail_s 0 PWL(0 0.4 401n 0.4 402n 1.2)

* load the kick copy with the ADC, precharged to the far end
rclk_k clk_s clk_k 50
rpd_k pd_s pd_k 100
rrail_k rail_s rail_k 50
rsen_k sen_k 0 100
rstr_k str_k 0 100
rtsw_k tsw_k 0 100
xk vdd 0 rail_k clk_k pd_k out_k tline_k sen_k str_k tsw_k ls_core
ctester_k tline_k 0 50p
* the ADC's switch: 20/0.15 settles 2 pF through about 100 Ohm, well inside the 40 ns
xsa_k out_k conn adc_k 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xcadc_k1 adc_k 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcadc_k2 adc_k 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
* the precharge switch: 10/0.15 brings 2 pF to the far end within the 43.5 ns of track
xsp_k adc_k prech pre_k 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
vpre_k pres_k 0 PWL(0 0.6 402n 0.6 403n 0.2)
rpre_k pres_k pre_k 50

* load the reference copy with the ADC, precharged to the sampled level
rclk_r clk_s clk_r 50
rpd_r pd_s pd_r 100
rrail_r rail_s rail_r 50
rsen_r sen_r 0 100
rstr_r str_r 0 100
rtsw_r tsw_r 0 100
xr vdd 0 rail_r clk_r pd_r out_r tline_r sen_r str_r tsw_r ls_core
ctester_r tline_r 0 50p
xsa_r out_r conn adc_r 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xcadc_r1 adc_r 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcadc_r2 adc_r 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xsp_r adc_r prech pre_r 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
vpre_r pres_r 0 PWL(0 0.2 402n 0.2 403n 0.6)
rpre_r pres_r pre_r 50

* precharge from 5.5 to 49 ns of each period, off before hold begins
vprech prech_s 0 PULSE(0 {vdd} 5n 0.5n 0.5n 43.5n 100n)
rprech prech_s prech 100

* clock the ADC from the chain's clock path again, its main gate loaded by a ls_switch
rclk_c clk_s clk_c 50
rz_c z_c 0 100
xcg_c clk_c z_c z_c z_c m_c d_c vdd 0 ls_clkgen
xcd_c m_c d_c phim_c phid_c vdd 0 ls_clkdrv
vatt_c atts_c 0 0.4
ratt_c atts_c att_c 50
xsw_c att_c hold_c phim_c phid_c 0 ls_switch
xch_c hold_c 0 ls_holdcap
* the ADC's clock inverter: 8/4 drives the switch's gate with a sub-ns edge, like the chain's
xinvp conn phim_c vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xinvn conn phim_c 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1

.save v(xk.phi_m) v(xr.phi_m) v(conn) v(out_k) v(out_r) v(adc_k) v(adc_r)
.control
tran 0.1n 700n
let vhalf = $&vdd_half
let bad = 1e30

* read each kick 40 ns after its hold begins (phi_m's 4th and 7th falls)
foreach k 4 7
  let tk = bad
  let tr = bad
  let tc = bad
  let vpre = bad
  let vadc = bad
  let vk = bad
  let vr = bad
  meas tran tk when v(xk.phi_m)=$&vhalf fall=$k
  meas tran tr when v(xr.phi_m)=$&vhalf fall=$k
  if tk < 1e20 & tr < 1e20
    let tfrom = tk - 5e-9
    meas tran tc when v(conn)=$&vhalf rise=1 td=$&tfrom
    let tpre = tk - 1e-9
    let tadck = tk + 40e-9
    let tadcr = tr + 40e-9
    meas tran vpre find v(adc_k) at=$&tpre
    meas tran vadc find v(adc_k) at=$&tadck
    meas tran vk find v(out_k) at=$&tadck
    meas tran vr find v(out_r) at=$&tadcr
  else
    echo "error: hold $k did not begin"
    quit 1
  end
  if tc < 1e20 & vpre < 1e20 & vadc < 1e20 & vk < 1e20 & vr < 1e20
    * check that the ADC held the far end, then followed out
    let far = 0.6
    if $k = 7
      let far = 0.2
    end
    if abs(vpre - far) > 0.01
      echo "error: the ADC held $&vpre V before hold $k, not $&far V"
      quit 1
    end
    if abs(vadc - vk) > 0.001
      echo "error: the ADC's switch did not follow out in hold $k"
      quit 1
    end
    let dtc = (tc - tk) * 1e9
    if dtc < 0
      echo "error: the ADC connected $&dtc ns before hold $k began"
      quit 1
    end
    let kick = (vk - vr) * 1000
    if $k = 4
      echo "case: hold at 0.2 V, the ADC's 2 pF precharged to 0.6 V"
    else
      echo "case: hold at 0.6 V, the ADC's 2 pF precharged to 0.2 V"
    end
    echo "connect_ns = $&dtc"
    echo "out_v = $&vr"
    echo "kick_mv = $&kick"
  else
    echo "error: a measurement failed in hold $k"
    quit 1
  end
end
.endc
.end
