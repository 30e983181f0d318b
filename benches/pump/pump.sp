Hagli detector and pump in lock against a DC vctrl (bench pump)
* INCLUDES
.param fref=150e6 dt=0 vc=0.85 tr=50e-12
* static = 1: the switches held by sup and sdn instead of the detector, in the same deck so that
* a mismatch sample is the clocked runs' sample
.param static=0 sup=0 sdn=0 tstop={5/fref}
* states = 2: a second static pass with sup and sdn swapped
.param states=1
* sweep = 1: the window's three points in one run, each with fb lagging by its own dt
.param sweep=0 dt035=0 dt085=0 dt135=0
.csparam tstop={tstop}
.csparam static={static}
.csparam states={states}
.csparam sup={sup}
.csparam sdn={sdn}
.csparam sweep={sweep}
.csparam dt035={dt035}
.csparam dt085={dt085}
.csparam dt135={dt135}
* vhigh, not vdd: after a tran, vdd names the node's vector
.csparam vhigh={vdd}
.csparam fref={fref}
.csparam tr={tr}
.option method=trap
.option klu
Vdd vdd 0 {vdd}
* bias, ib_cp into the pump and the other outputs into diodes
Xbias vdd 0 vdd ib_cp ib_vco ib_cml ib_ilfd ib_buf bias
XDvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDcml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDilfd ib_ilfd ib_ilfd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
* ref and fb: ideal clocks at fref with 50 ps edges; fb lags ref by dt
Vref ref 0 pulse(0 {vdd} {0.5/fref} {tr} {tr} {0.5/fref-tr} {1/fref})
Vfb fb 0 pulse(0 {vdd} {0.5/fref+dt} {tr} {tr} {0.5/fref-tr} {1/fref})
* the detector with its reset released (rst_n at vdd)
Xpfd vdd 0 ref fb vdd pfd_up pfd_upb pfd_dn pfd_dnb pfd
* detector to pump through 1 ohm, or the static drives when static = 1
Rpup pfd_up up {1 + static*1e12}
Rpupb pfd_upb upb {1 + static*1e12}
Rpdn pfd_dn dn {1 + static*1e12}
Rpdnb pfd_dnb dnb {1 + static*1e12}
Vsup s_up 0 {sup*vdd}
Vsupb s_upb 0 {(1-sup)*vdd}
Vsdn s_dn 0 {sdn*vdd}
Vsdnb s_dnb 0 {(1-sdn)*vdd}
Rsup s_up up {1 + (1-static)*1e12}
Rsupb s_upb upb {1 + (1-static)*1e12}
Rsdn s_dn dn {1 + (1-static)*1e12}
Rsdnb s_dnb dnb {1 + (1-static)*1e12}
* the detector's stage-2 nodes float while both clocks are low: start them precharged
.ic v(xpfd.qbref)={vdd} v(xpfd.qbfb)={vdd}
* pump at icp_scale = 1 (400 uA), hold off
Vhold hold 0 0
Vs0 icp_s0 0 {vdd}
Vs1 icp_s1 0 0
Xcp vdd 0 up upb dn dnb hold icp_s0 icp_s1 ib_cp vctrl vlo vhi cp
* a DC source for the filter: i(Vctrl) is the pump's current
Vctrl vctrl 0 {vc}
.control
set num_threads=1
if static > 0
  * static: the current into vctrl at the window's three points, each from a 0.1 ns transient
  * whose operating point the .ic above makes well posed (a DC sweep leaves the detector's
  * dynamic nodes floating, and at -40 C its gmin stepping fails)
  set appendwrite
  foreach vc 0.35 0.85 1.35
    alter Vctrl dc = $vc
    tran 1p 0.1n 0 10p
    wrdata pump_dc.txt i(Vctrl)
  end
  if states > 1
    let v_up = sdn * vhigh
    let v_upb = (1 - sdn) * vhigh
    let v_dn = sup * vhigh
    let v_dnb = (1 - sup) * vhigh
    alter Vsup dc = $&v_up
    alter Vsupb dc = $&v_upb
    alter Vsdn dc = $&v_dn
    alter Vsdnb dc = $&v_dnb
    foreach vc 0.35 0.85 1.35
      alter Vctrl dc = $vc
      tran 1p 0.1n 0 10p
      wrdata pump_dc.txt i(Vctrl)
    end
  end
  unset appendwrite
else
  * tstop: 5 reference periods by default, 2 to settle the detector's state and the
  * replica loop's response to the kicks, 3 measured; 10 ps steps at most (about 23 across an
  * up/down pulse: the charge per period agrees within 0.3% with 5 ps steps, but is 5% off with
  * 20 ps)
  if sweep > 0
    set appendwrite
    let dts = vector(3)
    let dts[0] = dt035
    let dts[1] = dt085
    let dts[2] = dt135
    let k = 0
    foreach vc 0.35 0.85 1.35
      alter Vctrl dc = $vc
      * fb's pulse as a vector: a $& expansion keeps only five digits
      let fb_pulse = vector(7)
      let fb_pulse[0] = 0
      let fb_pulse[1] = vhigh
      let fb_pulse[2] = 0.5/fref + dts[k]
      let fb_pulse[3] = tr
      let fb_pulse[4] = tr
      let fb_pulse[5] = 0.5/fref - tr
      let fb_pulse[6] = 1/fref
      alter @Vfb[pulse] = fb_pulse
      tran 1p $&tstop 0 10p
      wrdata pump_i.txt i(Vctrl)
      let k = k + 1
    end
    unset appendwrite
  else
    tran 1p $&tstop 0 10p
    wrdata pump_i.txt i(Vctrl)
  end
end
.endc
.end
