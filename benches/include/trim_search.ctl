* ----------------------------------------------------------------------------
* trim_search.ctl    Code search on operating points at 27 C
* ----------------------------------------------------------------------------
* Included inside a bench's .control block. The bench provides vsup, the code
* sources vc0 to vc3, the replica enable vten, the tester sink iiref and
* .csparam vddc, and the control variable iref_search sets the tester current.
* Results are kept in variables (set), because every op
* starts a new plot. The code is found at 27 C and 1.2 V with the replica on,
* comparing the two sense nodes, then the bench returns to its corner.

* Corner temperature
* An instance temperature is only set up by an analysis, so one op comes first.
op
let tcorner = @rc0[temp]
set tcorner = "$&tcorner"

* Search conditions
option temp=27
alter vsup dc=1.2
alter vten dc=1.2
alter iiref dc=$iref_search
alter vc3 dc=0
alter vc2 dc=0
alter vc1 dc=0
alter vc0 dc=0

* Bit 3
set bit3 = 1
alter vc3 dc=1.2
op
if v(xdut.irep) lt v(iref)
  set bit3 = 0
  alter vc3 dc=0
end

* Bit 2
set bit2 = 1
alter vc2 dc=1.2
op
if v(xdut.irep) lt v(iref)
  set bit2 = 0
  alter vc2 dc=0
end

* Bit 1
set bit1 = 1
alter vc1 dc=1.2
op
if v(xdut.irep) lt v(iref)
  set bit1 = 0
  alter vc1 dc=0
end

* Bit 0
set bit0 = 1
alter vc0 dc=1.2
op
if v(xdut.irep) lt v(iref)
  set bit0 = 0
  alter vc0 dc=0
end

let trim_code = 8*$bit3 + 4*$bit2 + 2*$bit1 + $bit0
print trim_code

* Back to the corner
option temp=$tcorner
alter vsup dc=$&vddc
alter vten dc=0
alter iiref dc=0
let level = $bit3*vddc
alter vc3 dc=$&level
let level = $bit2*vddc
alter vc2 dc=$&level
let level = $bit1*vddc
alter vc1 dc=$&level
let level = $bit0*vddc
alter vc0 dc=$&level
