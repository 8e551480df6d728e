namespace eval ::galeak::liberty {
    namespace export read parse header cell attribute attributes complex groups group find_group unit_scale leakage
    namespace ensemble create
}

# A parsed group is a list {TYPE ARGS BODY}. BODY is an ordered list of
# items {attribute NAME VALUE}, {complex NAME ARGS} or {group TYPE ARGS BODY}.

# A .gz file is inflated whole: "zlib push gunzip" returns a file cut
# short without error, and "zlib gunzip" fails on it.
proc ::galeak::liberty::Text {path} {
    if {[file extension $path] ne ".gz"} {
        set channel [open $path r]
        set text [::read $channel]
        close $channel
        return $text
    }
    set channel [open $path rb]
    set data [::read $channel]
    close $channel
    if {[catch {zlib gunzip $data} inflated]} {
        throw [list GALEAK LIBERTY GZIP $path] "$path is not a whole gzip file ($inflated)"
    }
    return [encoding convertfrom utf-8 $inflated]
}

proc ::galeak::liberty::read {path {cells {}}} {
    if {![file readable $path]} {
        throw [list GALEAK KIT MISSING $path] "Liberty file \"$path\" is missing or unreadable"
    }
    set text [Text $path]
    if {[llength $cells] == 0} {
        return [parse $text $path]
    }
    # slice the header and the wanted cells so that a job parses a few hundred lines
    if {![regexp -indices -- {\n[ \t]*cell[ \t]*\(} $text first]} {
        throw [list GALEAK LIBERTY SYNTAX $path] "$path: no cell group found"
    }
    set sliced [string range $text 0 [lindex $first 0]]
    foreach name $cells {
        if {![regexp {^[A-Za-z0-9_]+$} $name]} {
            throw [list GALEAK KIT CELL $name] "cell name \"$name\" is not a plain identifier"
        }
        set pattern "\n\[ \t\]*cell\[ \t\]*\\(\[ \t\]*\"?${name}\"?\[ \t\]*\\)"
        if {![regexp -indices -- $pattern $text found]} {
            throw [list GALEAK KIT CELL $name] "cell \"$name\" is not in $path"
        }
        set start [lindex $found 0]
        set end [GroupEnd $text [expr {[lindex $found 1] + 1}] $path]
        append sliced [string range $text $start $end] "\n"
    }
    append sliced "\}\n"
    return [parse $sliced $path]
}

# index of the brace closing the group that opens after START
proc ::galeak::liberty::GroupEnd {text start path} {
    set depth 0
    set length [string length $text]
    for {set i $start} {$i < $length} {incr i} {
        switch -- [string index $text $i] {
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {$depth == 0} { return $i }
            }
            "\"" {
                set close [string first "\"" $text [expr {$i + 1}]]
                if {$close < 0} { break }
                set i $close
            }
            "/" {
                if {[string index $text [expr {$i + 1}]] eq "*"} {
                    set close [string first "*/" $text [expr {$i + 2}]]
                    if {$close < 0} { break }
                    set i [expr {$close + 1}]
                }
            }
        }
    }
    throw [list GALEAK LIBERTY SYNTAX $path] "$path: unbalanced braces after offset $start"
}

proc ::galeak::liberty::Tokens {text path} {
    set tokens {}
    set i 0
    set line 1
    set length [string length $text]
    while {$i < $length} {
        set c [string index $text $i]
        if {$c eq "\n"} {
            incr line
            incr i
        } elseif {[string is space $c]} {
            incr i
        } elseif {$c eq "\\" && [regexp -start $i -- {\A\\[ \t\r]*\n} $text]} {
            # line continuation
            regexp -start $i -indices -- {\A\\[ \t\r]*\n} $text span
            set i [expr {[lindex $span 1] + 1}]
            incr line
        } elseif {$c eq "/" && [string index $text [expr {$i + 1}]] eq "*"} {
            set close [string first "*/" $text [expr {$i + 2}]]
            if {$close < 0} {
                throw [list GALEAK LIBERTY SYNTAX $path] "$path:$line: unterminated comment"
            }
            incr line [regexp -all "\n" [string range $text $i $close]]
            set i [expr {$close + 2}]
        } elseif {$c eq "\""} {
            set close [string first "\"" $text [expr {$i + 1}]]
            if {$close < 0} {
                throw [list GALEAK LIBERTY SYNTAX $path] "$path:$line: unterminated string"
            }
            set value [string range $text [expr {$i + 1}] [expr {$close - 1}]]
            lappend tokens string [regsub -all {\\[ \t\r]*\n[ \t]*} $value {}] $line
            incr line [regexp -all "\n" $value]
            set i [expr {$close + 1}]
        } elseif {[string first $c "(){}:;,"] >= 0} {
            lappend tokens $c $c $line
            incr i
        } elseif {[regexp -start $i -indices -- {\A[^\s(){}:;,"\\]+} $text span]} {
            lappend tokens word [string range $text {*}$span] $line
            set i [expr {[lindex $span 1] + 1}]
        } else {
            throw [list GALEAK LIBERTY SYNTAX $path] "$path:$line: unexpected character \"$c\""
        }
    }
    return $tokens
}

proc ::galeak::liberty::parse {text {path <text>}} {
    set tokens [Tokens $text $path]
    set position 0
    set body [Body $tokens position $path 0]
    if {[llength $body] != 1 || [lindex $body 0 0] ne "group"} {
        throw [list GALEAK LIBERTY SYNTAX $path] "$path: expected one top-level library group"
    }
    return [lrange [lindex $body 0] 1 end]
}

proc ::galeak::liberty::Expect {tokens position kinds path} {
    lassign [lrange $tokens $position [expr {$position + 2}]] kind value line
    if {$kind eq ""} {
        throw [list GALEAK LIBERTY SYNTAX $path] "$path: unexpected end of file, expected [join $kinds { or }]"
    }
    if {$kind ni $kinds} {
        throw [list GALEAK LIBERTY SYNTAX $path] "$path:$line: expected [join $kinds { or }], found \"$value\""
    }
    return [list $kind $value $line]
}

proc ::galeak::liberty::Body {tokens positionVar path nested} {
    upvar 1 $positionVar position
    set body {}
    set count [llength $tokens]
    while {$position < $count} {
        lassign [lrange $tokens $position [expr {$position + 2}]] kind value line
        if {$kind eq "\}"} {
            if {!$nested} {
                throw [list GALEAK LIBERTY SYNTAX $path] "$path:$line: unmatched \"\}\""
            }
            incr position 3
            return $body
        }
        if {$kind eq ";"} {
            incr position 3
            continue
        }
        lassign [Expect $tokens $position {word} $path] - name line
        incr position 3
        lassign [Expect $tokens $position {: (} $path] kind
        incr position 3
        if {$kind eq ":"} {
            set words {}
            while {1} {
                lassign [lrange $tokens $position [expr {$position + 2}]] kind value line
                if {$kind in {word string}} {
                    lappend words $value
                    incr position 3
                } else {
                    break
                }
            }
            if {[llength $words] == 0} {
                throw [list GALEAK LIBERTY SYNTAX $path] "$path:$line: attribute \"$name\" has no value"
            }
            lappend body [list attribute $name [join $words " "]]
            continue
        }
        set arguments {}
        set current {}
        while {1} {
            lassign [Expect $tokens $position {word string , )} $path] kind value line
            incr position 3
            if {$kind eq ")"} { break }
            if {$kind eq ","} {
                lappend arguments [join $current " "]
                set current {}
            } else {
                lappend current $value
            }
        }
        if {[llength $current] || [llength $arguments]} {
            lappend arguments [join $current " "]
        }
        lassign [lrange $tokens $position [expr {$position + 2}]] kind
        if {$kind eq "\{"} {
            incr position 3
            lappend body [list group $name $arguments [Body $tokens position $path 1]]
        } else {
            lappend body [list complex $name $arguments]
        }
    }
    if {$nested} {
        throw [list GALEAK LIBERTY SYNTAX $path] "$path: unexpected end of file inside a group"
    }
    return $body
}

proc ::galeak::liberty::attribute {group name args} {
    foreach item [lindex $group 2] {
        if {[lindex $item 0] eq "attribute" && [lindex $item 1] eq $name} {
            return [lindex $item 2]
        }
    }
    if {[llength $args]} {
        return [lindex $args 0]
    }
    throw [list GALEAK LIBERTY ATTRIBUTE $name] "[lindex $group 0] [lindex $group 1 0] has no attribute \"$name\""
}

proc ::galeak::liberty::attributes {group} {
    set result {}
    foreach item [lindex $group 2] {
        if {[lindex $item 0] eq "attribute"} {
            lappend result [lindex $item 1] [lindex $item 2]
        }
    }
    return $result
}

proc ::galeak::liberty::complex {group name} {
    set result {}
    foreach item [lindex $group 2] {
        if {[lindex $item 0] eq "complex" && [lindex $item 1] eq $name} {
            lappend result [lindex $item 2]
        }
    }
    return $result
}

proc ::galeak::liberty::groups {group type} {
    set result {}
    foreach item [lindex $group 2] {
        if {[lindex $item 0] eq "group" && [lindex $item 1] eq $type} {
            lappend result [lrange $item 1 end]
        }
    }
    return $result
}

proc ::galeak::liberty::find_group {group type name} {
    foreach child [groups $group $type] {
        if {[lindex $child 1 0] eq $name} {
            return $child
        }
    }
    throw [list GALEAK LIBERTY GROUP $type $name] "[lindex $group 0] [lindex $group 1 0] has no $type group \"$name\""
}

# the leakage_power groups of a cell as dicts of when, related_pg_pin and
# value in W; an absent when or pin is empty
proc ::galeak::liberty::leakage {library cell} {
    set scale [unit_scale [attribute $library leakage_power_unit] W]
    set entries {}
    foreach group [groups $cell leakage_power] {
        set value [attribute $group value]
        if {![::galeak::log finite $value]} {
            throw [list GALEAK LIBERTY VALUE [lindex $cell 1 0]] "[lindex $cell 1 0]: leakage_power value \"$value\" is not a number"
        }
        lappend entries [dict create when [attribute $group when {}] \
            related_pg_pin [attribute $group related_pg_pin {}] value [expr {$value * $scale}]]
    }
    return $entries
}

# value of one unit string in SI, e.g. 1nW gives 1e-09
proc ::galeak::liberty::unit_scale {unit kind} {
    set exponents {f -15 p -12 n -9 u -6 m -3 {} 0 k 3}
    if {![regexp -- "^\\s*(\[0-9.eE+-\]+)\\s*(\[fpnumk\]?)${kind}\\s*\$" $unit - number prefix]
        || ![string is double -strict $number]} {
        throw [list GALEAK LIBERTY UNIT $unit] "unit \"$unit\" is not a number and a prefix of $kind"
    }
    return [expr {double([format %.12g [expr {$number * 10.0 ** [dict get $exponents $prefix]}]])}]
}

package provide galeak::liberty 0.1
