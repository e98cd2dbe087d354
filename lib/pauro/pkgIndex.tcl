package ifneeded pauro::spiceout 0.1 [list source [file join $dir spiceout.tcl]]
package ifneeded pauro::netres 0.1 [list source [file join $dir netres.tcl]]
package ifneeded pauro::textfile 0.1 [list source [file join $dir textfile.tcl]]
