# Corner model lines of the lock's corners, for the clamp study's decks
set corners {
    typical {tt typ typ typ}
    slow {ss wcs wcs wcs}
    fast {ff bcs bcs bcs}
    slow_devices_fast_passives {ss bcs bcs wcs}
    fast_devices_slow_passives {ff wcs wcs bcs}
}
lassign $argv corner temp
if {[llength $argv] != 2 || ![dict exists $corners $corner] || ![string is double -strict $temp]} {
    puts stderr "usage: corner.tcl [join [dict keys $corners] |] TEMP"
    exit 2
}
lassign [dict get $corners $corner] mos res cap hbt
set models $env(PDK_ROOT)/$env(PDK)/libs.tech/ngspice/models
puts ".lib $models/cornerMOSlv.lib mos_$mos"
puts ".lib $models/cornerMOShv.lib mos_$mos"
puts ".lib $models/cornerRES.lib res_$res"
puts ".lib $models/cornerCAP.lib cap_$cap"
puts ".lib $models/cornerHBT.lib hbt_$hbt"
puts ".temp $temp"
