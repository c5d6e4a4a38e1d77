prasettle rejection: vdda to out at 1 MHz in integrate at 0.6 V
.param level=0.6 closed=0 vinj_ac=0 iinj_ac=0
.include loop.inc

.save v(out) v(vsw)

.control
* The loop is closed through vinj at 0 V, and the only AC source is the one put on vdda here.
alter @vvdda[acmag] = 1
op
let out_v = v(out)
let rail_v = v(vsw)
print out_v rail_v
* A lost operating point becomes a transient one without an error, so a figure is printed only with
* the output at its level.
if abs(out_v - 0.6) lt 0.05
  set level_ok
end
ac dec 20 100k 10meg
meas ac out_db find vdb(out) at=1meg
meas ac rail_db find vdb(vsw) at=1meg
let rejection_db = -out_db
let rail_rejection_db = -rail_db

if $?level_ok
  print rejection_db rail_rejection_db
else
  echo "rejection: the operating point missed the 0.6 V output, no figure"
end
quit
.endc

.end
