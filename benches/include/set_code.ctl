* ----------------------------------------------------------------------------
* set_code.ctl    Drive the code pins to the value of $code
* ----------------------------------------------------------------------------
* Included inside a bench's .control block, in a loop over $code. The bench
* provides the code sources vc0 to vc3 and .csparam vddc.

let b3 = floor($code/8)
let b2 = floor(($code - 8*b3)/4)
let b1 = floor(($code - 8*b3 - 4*b2)/2)
let b0 = $code - 8*b3 - 4*b2 - 2*b1
let level = b3*vddc
alter vc3 dc=$&level
let level = b2*vddc
alter vc2 dc=$&level
let level = b1*vddc
alter vc1 dc=$&level
let level = b0*vddc
alter vc0 dc=$&level
