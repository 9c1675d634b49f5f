* loop gain in reset with the refresh on and then off, and the worse of the two margins
* The deck takes rfsh_on as its parameter and has the probe of benches/loop_probe.ctl.
alterparam rfsh_on=1
.include $ROOT/benches/loop_probe.ctl
set pm_on = $&pm_deg
set wr_singlescale
wrdata loop_reset_rfsh_on.txt loop_db loop_deg

alterparam rfsh_on=0
.include $ROOT/benches/loop_probe.ctl
set pm_off = $&pm_deg
wrdata loop_reset_rfsh_off.txt loop_db loop_deg

echo "pm_rfsh_on_deg = $pm_on"
echo "pm_rfsh_off_deg = $pm_off"
* The second run's own pm_deg goes first, so that only both runs together can print one.
unlet pm_deg
let pm_deg = min($pm_on, $pm_off)
print pm_deg
