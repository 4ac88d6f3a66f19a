ota static transfer: both otas in their integrating configuration, the servos walking the output across the swing
.include $ROOT/benches/ota_loop.inc
* the inputs move by tens of microvolts over the sweep, so the solution is held far tighter than a transient's
.options num_threads=1 reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
dc vtarget -0.45 0.45 0.005
wrdata transfer.txt v(out1p)-v(out1n) v(g1p)-v(g1n) v(out2p)-v(out2n) v(g2p)-v(g2n)
rusage all
.endc
.end
