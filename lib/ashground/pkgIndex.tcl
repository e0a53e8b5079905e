# Package index of ashground (the ashground-sizer Tcl package); read by bin/ashground-sizer via auto_path.
package ifneeded ashground 0.1 [list source [file join $dir ashground.tcl]]
