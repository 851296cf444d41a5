UWB LNA single 4 GHz tone of the whole analog circuit after trim
* ----------------------------------------------------------------------------
* tone_sweep.sp    One 4 GHz tone level at the corner
* ----------------------------------------------------------------------------
* benches/post/tone.py writes one copy of this deck for each run, behind the
* corner header and the cells. A negative tone_code runs the code search
* alone, and any other code runs the tone at tone_dbm with that code.

.include $ROOT/cells/uwb_lna_analog.spice
.include $ROOT/benches/include/bench_pins.inc
.include $ROOT/benches/include/supply_leads.inc

.param tone_code=-1
.param tone_dbm=-40
.param tone_settle=24n
.param tone_window=2n
.param tone_tmax=3.90625p
.csparam vddc={vdd}
.csparam tone_code={tone_code}
.csparam tone_settle={tone_settle}
.csparam tone_window={tone_window}
.csparam tone_tmax={tone_tmax}

xdut vdd vss vss_in vss_out rf_in rf_out iref clk code0 code1 code2 code3 trim_en cmp uwb_lna_analog

* Source and load
* The open-circuit amplitude is sqrt(8 R P) for P available into 50 ohm.
vrf src 0 sin(0 {sqrt(400*pwr(10, tone_dbm/10 - 3))} 4g 0)
rs1 src p1 50
cb1 p1 rf_in 100p
rl rf_out 0 50

* M1 twin
* VDS is read from labelled nets and VDSAT from one M1 unit whose terminals
* follow d1, itrim and rf_in, as in headroom.sp. The gate is taken at itrim,
* which equals g1 at DC, because g1 takes another name in the extracted core.
* Under a large tone g1 moves off itrim while its bias settles (2 mV after
* 36 ns at -15 dBm and ss_cold), which the twin does not follow.
ed1 td1 0 xdut.d1 0 1
eg1 tg1 0 xdut.itrim 0 1
es1 ts1 0 rf_in 0 1
xtw1 td1 tg1 ts1 0 sg13_lv_nmos w=12u l=0.2u ng=4

* M5 twin
* One sink unit on ibuf and vss_out, read against s4 under its extracted
* name, as in headroom.sp.
ed5 td5 0 xdut.xcore.xbuffer_s4 0 1
eg5 tg5 0 xdut.ibuf 0 1
es5 ts5 0 vss_out 0 1
xtw5 td5 tg5 ts5 vss sg13_lv_nmos w=35u l=0.13u ng=7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

if tone_code lt 0

* ----------------------------------------------------------------------------
* Code search
* ----------------------------------------------------------------------------

  set iref_search = 1.5e-3
  .include $ROOT/benches/include/trim_search.ctl
  print trim_code > code.txt

else

* ----------------------------------------------------------------------------
* Tone at the given code
* ----------------------------------------------------------------------------

  let code_value = tone_code
  set code = "$&code_value"
  .include $ROOT/benches/include/set_code.ctl

  * Only the two windows are kept, with a few steps on either side so that
  * the interpolation has points at their ends.
  let tone_stop = tone_settle + 2*tone_window + 4*tone_tmax
  let tone_start = tone_settle - 4*tone_tmax
  save v(src) v(rf_out) v(rf_in) v(xdut.d1) @n.xtw1.nsg13_lv_nmos[vdss] v(xdut.xcore.xbuffer_s4) v(vss_out) @n.xtw5.nsg13_lv_nmos[vdss]
  tran $&tone_tmax $&tone_stop $&tone_start $&tone_tmax
  wrdata tone.dat v(src) v(rf_out) v(rf_in) v(xdut.d1) @n.xtw1.nsg13_lv_nmos[vdss] v(xdut.xcore.xbuffer_s4) v(vss_out) @n.xtw5.nsg13_lv_nmos[vdss]

end
.endc

.end
