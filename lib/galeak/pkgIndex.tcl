foreach name {liberty logic kit describe states switch terminals cut bodies deck log characterise writer bound mechanisms stack findings compare replay consumers corners pairing junctions layout gates} {
    package ifneeded galeak::$name 0.1 [list source [file join $dir $name.tcl]]
}
package ifneeded galeak 0.1 [list source [file join $dir galeak.tcl]]
