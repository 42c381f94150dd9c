* supply current of the cells with no logic
* ---------------------------------------------------------------------------------------------------------------
* supply.sp                             supply current of TAP and fillers
* ---------------------------------------------------------------------------------------------------------------

* supplies
VTAP   vdd_tap   0 {vdd}
VFILL1 vdd_fill1 0 {vdd}
VFILL4 vdd_fill4 0 {vdd}

* cells
XTAP   0 vdd_tap                   TAP
XFILL1 0 0 vdd_fill1 vdd_fill1     FILL1
XFILL4 0 0 vdd_fill4 vdd_fill4     FILL4

.control
op
let TAP_current_na   = abs(i(VTAP)) * 1e9
let FILL1_current_na = abs(i(VFILL1)) * 1e9
let FILL4_current_na = abs(i(VFILL4)) * 1e9
print TAP_current_na FILL1_current_na FILL4_current_na
.endc
.end
