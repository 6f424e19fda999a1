* Composite P mirror at ss, -40 C, Ibias 3 uA (design review X7): MP9's current against Ibias/4 and MP8's VSG for four
* sizes of the P units at 1.2 and 1.8 V. Run with `ngspice -b composite_mirror_ss_m40.sp` in this folder, beside the kit's
* .spiceinit settings.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include composite_mirror.cir
.option temp=-40
.param current=3u
.control
set num_threads=1
* the P units: 1/8 under 4/2, 1/8 under 8/8, 1/12 under 16/8 and 1/12 under 32/8 um
foreach size 1 2 3 4
  if $size eq 1
    alterparam ll=8
    alterparam uw=4
    alterparam ul=2
  end
  if $size eq 2
    alterparam ll=8
    alterparam uw=8
    alterparam ul=8
  end
  if $size eq 3
    alterparam ll=12
    alterparam uw=16
    alterparam ul=8
  end
  if $size eq 4
    alterparam ll=12
    alterparam uw=32
    alterparam ul=8
  end
  reset
  foreach supply 1.2 1.8
    alter vdd dc = $supply
    op
    let error = 100 * (i(v9) / (3u / 4) - 1)
    let vsg = v(vdd) - v(g8)
    echo size $size vdd $supply mp9_error_pct = $&error mp8_vsg_v = $&vsg
  end
end
.endc
.end
