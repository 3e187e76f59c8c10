loop8: stability of both integrator loops of the eight-path variant with their own networks and next stages
.include $ROOT/cells/integrator1_8.spice
.include $ROOT/cells/integrator2_8.spice
.include $ROOT/cells/quantizer8.spice
.include $ROOT/benches/sources.spice

* bench sources
vsupply vdda 0 {vdd}
vrail_src rail_src 0 1.8
rrail rail_src vrail 1
vcm_src vcm_src 0 0.9
rvcm vcm_src vcm 5
vrefp_src vrefp_src 0 1.5
rvrefp vrefp_src vrefp 5
vrefn_src vrefn_src 0 0.3
rvrefn vrefn_src vrefn 5
ibias iin 0 20u

* every window closed and every hold on, so s sees rin, roff and the eight rf held at vcm, as between windows
vhigh high 0 {vdd}
vlow low 0 0
xquant vrail vrefn vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn
+ vcm s out2
+ low low low low low low low low low low low low low low low low
+ high high high high high high high high high high high high high high high high
+ low low low low low low low low
+ b0 b1 b2 b3 b4 b5 b6 b7 vdda 0 quantizer8

* bank code, the deck's own and then both ends
xcode code0 code1 code2 code3 code4 0 static_code code={code}

* loop breaks, each a 0 V source in series and a current source into its load side
* t = (tv ti - 1) / (tv + ti + 2), from one voltage and one current injection
xbias iin ib1 ib2 vdda 0 bias8
xota1 vcm s amp1 ib1 vdda 0 ota8
vinj1 out1 amp1 dc 0 ac 0
iinj1 0 out1 dc 0 ac 0
xnet1 out1 mid1 s code0 code1 code2 code3 code4 vdda 0 integrator1_8_network
xota2 vcm s2 amp2 ib2 vdda 0 ota2_8
vinj2 out2 amp2 dc 0 ac 0
iinj2 0 out2 dc 0 ac 0
* a current into each summing node, as the windows drive it, for each amplifier's own response
iinjs1 0 s dc 0 ac 0
iinjs2 0 s2 dc 0 ac 0
xnet2 out1 out2 mid2 s2 code0 code1 code2 code3 code4 vdda 0 integrator2_8_network

* bench only: dc paths across c1 and c2 so that the operating point exists; the one across c2 is
* a quarter, as r3 is half of integrator2's, to keep out2's dc gain from out1's offset
xrdc1 mid1 dc1 0 sky130_fd_pr__res_high_po w=0.35 l=995
vdc1 dc1 s 0
xrdc2 mid2 s2 0 sky130_fd_pr__res_high_po w=0.35 l=248

* each bank alone on the same code, for what it adds at mid1, mid2 and s2
vbmid1 bmid1 0 dc 0.9 ac 1
vbs1 bs1 0 dc 0.9
xbank1 bs1 bmid1 code0 code1 code2 code3 code4 vdda 0 integrator1_8_bank
vbmid2 bmid2 0 dc 0.9 ac 1
vbs2 bs2 0 dc 0.9
xbank2 bs2 bmid2 code0 code1 code2 code3 code4 vdda 0 integrator2_8_bank
vbmid2b bmid2b 0 dc 0.9
vbs2b bs2b 0 dc 0.9 ac 1
xbank2b bs2b bmid2b code0 code1 code2 code3 code4 vdda 0 integrator2_8_bank

* the model benches' copies take the deck's code alone, and the loop bench both code ends too
.param code_ends = 1
.csparam code_ends = {code_ends}

.control
set num_threads=1
set filetype=ascii
* the deck's code, then codes 0 and 31; each reset rebuilds the circuit on the new code
foreach case 1 2 3
  if $case > 1 & code_ends = 0
    break
  end
  if $case = 2
    alterparam code = 0
    reset
  end
  if $case = 3
    alterparam code = 31
    reset
  end
  op

  * the dc current into s moves out2 through the dc paths by the square of the impedance scaling, so
  * the rail is trimmed in one linear step, its slope from a second operating point 1 mV up
  let dc_before = i(vdc1)
  set dc_before = "$&dc_before"
  alter vrail_src dc = 1.801
  op
  let slope = (i(vdc1) - $dc_before) / 1e-3
  let trim_mv = -1000 * $dc_before / slope
  let rail_trimmed = 1.8 + trim_mv / 1000
  if $case = 1
    print trim_mv
  end
  alter vrail_src dc = rail_trimmed
  op
  let s_offset_mv = 1000 * (v(s) - v(vcm))
  let out1_v = v(out1)
  let out2_v = v(out2)
  if $case = 1
    print s_offset_mv out1_v out2_v
  end
  set held = 0
  if abs(s_offset_mv) < 1 & out1_v > 0.5 & out1_v < 1.3 & out2_v > 0.5 & out2_v < 1.3
    set held = 1
  end

  * the trim's operating points come first, so each injection's plot is named as it is made
  alter vinj1 ac = 1
  ac dec 40 10k 10g
  set plot_vinj1 = $curplot
  alter vinj1 ac = 0
  alter iinj1 ac = 1
  ac dec 40 10k 10g
  set plot_iinj1 = $curplot
  alter iinj1 ac = 0
  alter vinj2 ac = 1
  ac dec 40 10k 10g
  set plot_vinj2 = $curplot
  alter vinj2 ac = 0
  alter iinj2 ac = 1
  ac dec 40 10k 10g
  set plot_iinj2 = $curplot
  alter iinj2 ac = 0
  alter iinjs1 ac = 1
  ac dec 40 10k 10g
  set plot_s1 = $curplot
  alter iinjs1 ac = 0
  alter iinjs2 ac = 1
  ac dec 40 10k 10g
  set plot_s2 = $curplot
  alter iinjs2 ac = 0

  * loop gains, and each amplifier's gain with its real load
  let tv1 = -{$plot_vinj1}.v(amp1) / {$plot_vinj1}.v(out1)
  let ti1 = {$plot_iinj1}.i(vinj1) / (1 - {$plot_iinj1}.i(vinj1))
  let t1 = (tv1 * ti1 - 1) / (tv1 + ti1 + 2)
  let tv2 = -{$plot_vinj2}.v(amp2) / {$plot_vinj2}.v(out2)
  let ti2 = {$plot_iinj2}.i(vinj2) / (1 - {$plot_iinj2}.i(vinj2))
  let t2 = (tv2 * ti2 - 1) / (tv2 + ti2 + 2)
  let t1_db = db(t1)
  let t2_db = db(t2)
  let t1_deg = 180 / pi * cph(t1)
  let t2_deg = 180 / pi * cph(t2)
  * the gain is taken with the current into the summing node, because t over the network's
  * transfer also counts the amplifier's reverse path and read OTA1 up to 5.7 dB high and
  * 19 degrees early at 10 to 100 MHz at ff
  let a1 = {$plot_s1}.v(out1) / ({$plot_s1}.v(vcm) - {$plot_s1}.v(s))
  let a2 = {$plot_s2}.v(out2) / ({$plot_s2}.v(vcm) - {$plot_s2}.v(s2))
  let h1 = ({$plot_vinj1}.v(s) - {$plot_vinj1}.v(vcm)) / {$plot_vinj1}.v(out1)
  let h2 = ({$plot_vinj2}.v(s2) - {$plot_vinj2}.v(vcm)) / {$plot_vinj2}.v(out2)
  let a1_db = db(a1)
  let a2_db = db(a2)
  meas ac fc1 when t1_db=0 fall=last
  meas ac phase1 find t1_deg at=fc1
  meas ac fc2 when t2_db=0 fall=last
  meas ac phase2 find t2_deg at=fc2
  meas ac unity1 when a1_db=0 fall=last
  meas ac unity2 when a2_db=0 fall=last
  meas ac gain1 find a1_db at=10k
  meas ac gain2 find a2_db at=10k

  if $held = 1 & $case = 1
    let pm1_deg = 180 + phase1
    let pm2_deg = 180 + phase2
    let fc1_mhz = fc1 / 1e6
    let fc2_mhz = fc2 / 1e6
    let gbw1_mhz = unity1 / 1e6
    let gbw2_mhz = unity2 / 1e6
    let gain1_db = gain1
    let gain2_db = gain2
    print pm1_deg pm2_deg fc1_mhz fc2_mhz gbw1_mhz gbw2_mhz gain1_db gain2_db
    * loaded responses for the model's amplifier fits and each network's transfer to its summing node
    wrdata amplifiers.txt a1 a2 h1 h2
    * out1 and s for a current into out1, with the loop closed
    let z1 = {$plot_iinj1}.v(out1)
    let zs1 = {$plot_iinj1}.v(s) - {$plot_iinj1}.v(vcm)
    wrdata out1.txt z1 zs1
    let bank1 = imag(-{$plot_vinj1}.i(vbmid1) - {$plot_vinj1}.i(vbs1)) / (2 * pi * frequency)
    let bank2 = imag(-{$plot_vinj1}.i(vbmid2) - {$plot_vinj1}.i(vbs2)) / (2 * pi * frequency)
    let bank3 = imag(-{$plot_vinj1}.i(vbs2b) - {$plot_vinj1}.i(vbmid2b)) / (2 * pi * frequency)
    meas ac bank_mid1 find bank1 at=10meg
    meas ac bank_mid2 find bank2 at=10meg
    meas ac bank_s2 find bank3 at=10meg
    let bank_mid1_ff = 1e15 * bank_mid1
    let bank_mid2_ff = 1e15 * bank_mid2
    let bank_s2_ff = 1e15 * bank_s2
    print bank_mid1_ff bank_mid2_ff bank_s2_ff
  end
  if $held = 1 & $case = 2
    let pm1_code0_deg = 180 + phase1
    let pm2_code0_deg = 180 + phase2
    print pm1_code0_deg pm2_code0_deg
  end
  if $held = 1 & $case = 3
    let pm1_code31_deg = 180 + phase1
    let pm2_code31_deg = 180 + phase2
    print pm1_code31_deg pm2_code31_deg
  end
end
.endc
.end
