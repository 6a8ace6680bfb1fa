reference_offset: cm_ref at its operating point, one mismatch sample a run
* ----------------------------------------------------------------------------
* reference_offset.sp       common-mode reference under mismatch
* ----------------------------------------------------------------------------

vsupply    vdd     0       dc {vdd}

* ---------------------------------------------------------------- reference
* hold low, as in lock, so cm_ref is read through the filter
xreference vdd  0  vdd  0  cm_ref  clutank_reference
cwire_cm   cm_ref  0       20f

.control
set num_threads=1
op
let cm_ref_mv = v(cm_ref) * 1e3
if cm_ref_mv < 500
  echo "error: the operating point is in the zero-current state"
  quit 1
end
print cm_ref_mv
shell tclsh $ROOT/tcl/cpu_seconds.tcl
.endc

.end
