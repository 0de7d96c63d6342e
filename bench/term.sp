drico_term bench: termination resistance, common-mode divider, leakage and pin capacitance

.param vio = {vddio}
.csparam vio = {vddio}

* SUPPLIES
vsup vddio 0 {vio}
vsup_div vddio_div 0 {vio}

* TERMINATION ON, PINS DRIVEN AT VCM +/- 25 MV
vte_term te_term 0 {vio}
vae_term ae_term 0 0
vcm cm 0 1.4
vp_term inp_term cm 25m
vn_term cm inn_term 25m
xterm inp_term inn_term te_term ae_term vddio 0 drico_term

* DIVIDER ON, PINS AC-COUPLED THROUGH 10 NF FROM A 50 OHM SOURCE
vte_div te_div 0 0
vae_div ae_div 0 {vio}
vsrc_div src_div 0 0
rsp_div src_div sp_div 50
rsn_div src_div sn_div 50
ccp_div sp_div inp_div 10n
ccn_div sn_div inn_div 10n
ip_div 0 inp_div 0
in_div 0 inn_div 0
xdiv inp_div inn_div te_div ae_div vddio_div 0 drico_term

* BOTH OFF, PINS HELD BY SOURCES
vte_off te_off 0 0
vae_off ae_off 0 0
vp_off inp_off 0 0.3 ac 0
vn_off inn_off 0 0.3 ac 0
xoff inp_off inn_off te_off ae_off vddio 0 drico_term

.control
set num_threads=1
set numdgt=8
save i(vp_term) i(vn_term) v(inp_div) v(inn_div) i(vsup_div) i(vp_off) i(vn_off)
let vhigh = vio - 0.3

* DIVIDER
op
let half = vio/2
let err_p = (v(inp_div)/half - 1)*100
let err_n = (v(inn_div)/half - 1)*100
let divider_error = err_p
if abs(err_n) > abs(err_p)
  let divider_error = err_n
end
let divider_current = -i(vsup_div)*1e6
let divider_offset = (v(inp_div) - v(inn_div))*1e3
let divider_offset = abs(divider_offset)
let bias_cm = (v(inp_div) + v(inn_div))/2
echo "divider_error_pct = $&divider_error"
echo "divider_ua = $&divider_current"
echo "divider_offset_mv = $&divider_offset"
set bias_cm = "$&bias_cm"

* Common-mode bias resistance from a 1 uA step into each pin, time constant with 10 nF per pin
alter ip_div dc=1u
alter in_div dc=1u
op
let step_cm = (v(inp_div) + v(inn_div))/2 - $bias_cm
let bias_tau = step_cm/2e-6*20e-9*1e6
echo "bias_tau_us = $&bias_tau"

* TERMINATION OVER THE COMMON-MODE RANGE
dc vcm 0.3 $&vhigh 0.02
let r_p = 0.05/(-i(vp_term))
let r_n = 0.05/(-i(vn_term))
let sweep_min = vecmin(r_p)
let sweep_max = vecmax(r_p)
if vecmin(r_n) < sweep_min
  let sweep_min = vecmin(r_n)
end
if vecmax(r_n) > sweep_max
  let sweep_max = vecmax(r_n)
end
set term_min = "$&sweep_min"
set term_max = "$&sweep_max"

* Explicit point at 1.4 V because the sweep reaches it only to rounding.
alter vcm dc=1.4
op
let term_1v4 = 0.05/(-i(vp_term))
if term_1v4 < $term_min
  set term_min = "$&term_1v4"
end
if term_1v4 > $term_max
  set term_max = "$&term_1v4"
end
echo "term_min_ohm = $term_min"
echo "term_max_ohm = $term_max"
echo "term_1v4_ohm = $&term_1v4"

* LEAKAGE, EACH PIN AT EITHER END
set leak = 0
foreach level_p 0.3 $&vhigh
  foreach level_n 0.3 $&vhigh
    alter vp_off dc=$level_p
    alter vn_off dc=$level_n
    op
    let leak_p = abs(i(vp_off))*1e9
    let leak_n = abs(i(vn_off))*1e9
    if leak_p > $leak
      set leak = "$&leak_p"
    end
    if leak_n > $leak
      set leak = "$&leak_n"
    end
  end
end
echo "leak_na = $leak"

* PIN CAPACITANCE AT 100 MHZ, BOTH OFF
set cap_max = 0
set cap_diff = 0
foreach level 0.3 $&vhigh
  alter vp_off dc=$level
  alter vn_off dc=$level
  alter vp_off ac=1
  alter vn_off ac=0
  ac lin 1 100meg 100meg
  let cap_p = imag(-i(vp_off))/(2*pi*100e6)*1e15
  set cap_p = "$&cap_p"
  alter vp_off ac=0
  alter vn_off ac=1
  ac lin 1 100meg 100meg
  let cap_n = imag(-i(vn_off))/(2*pi*100e6)*1e15
  if $cap_p > $cap_max
    set cap_max = "$cap_p"
  end
  if cap_n > $cap_max
    set cap_max = "$&cap_n"
  end
  let cap_mismatch = abs($cap_p - cap_n)
  if cap_mismatch > $cap_diff
    set cap_diff = "$&cap_mismatch"
  end
end
echo "pin_cap_ff = $cap_max"
echo "pin_cap_diff_ff = $cap_diff"
.endc

.end
