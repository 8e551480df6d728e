package require Tcl 8.6
package require csv
foreach name {liberty logic kit describe states switch terminals cut bodies deck log characterise writer bound mechanisms stack findings compare replay consumers corners pairing junctions layout gates} {
    package require galeak::$name
}
package provide galeak 0.1
