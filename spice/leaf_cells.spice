* leaf cells as netlisted from their schematics (make netlists), and the kit's standard cells
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/ota.spice
.include $ROOT/build/xschem/tgate.spice
.include $ROOT/build/xschem/dac6.spice
.include $ROOT/build/xschem/strongarm.spice
.include $ROOT/build/xschem/lsup.spice
.include $ROOT/build/xschem/lsdn.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
