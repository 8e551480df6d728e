source [file join [file dirname [file normalize [info script]]] common.tcl]

set template [galeak::deck read_template [file join $project_root decks leakage.sp]]

proc kit_deck {cell} {
    set corner [galeak::kit corner [file join $::project_root corners] tt_025C_1v80]
    set description [describe_kit_cell $cell]
    set states [galeak::states enumerate $description]
    set groups [galeak::characterise groups $description $states [galeak::characterise switch_states $description $states]]
    set models [dict create file models.spice lines {{.include /models/fet.spice}}]
    galeak::deck leakage $::template $description $corner $models /kit/cells.spice $groups
}

test deck-1.1 {placeholders are filled by string map} -body {
    galeak::deck render "* @title@\n.temp @temp@\n.control\nlet x = \$&v(a)\n.endc" {title deck temp 25}
} -result "* deck\n.temp 25\n.control\nlet x = \$&v(a)\n.endc"

test deck-1.2 {a leftover placeholder fails and names it} -body {
    galeak::deck render "* @title@\n.temp @temp@\n" {title deck}
} -returnCodes error -errorCode {GALEAK DECK PLACEHOLDER temp} -result {deck placeholder "@temp@" has no value}

test deck-1.3 {a missing template fails} -body {
    galeak::deck read_template [file join $cases_folder no_such.sp]
} -returnCodes error -errorCode [list GALEAK DECK TEMPLATE [file join $cases_folder no_such.sp]] -match glob -result {deck template *no_such.sp" is missing}

test deck-2.1 {a combinational deck has one instance, the options and one op per state} -body {
    set deck [kit_deck lpflow_isobufsrc_1]
    list [regexp -all -line {^x\d+ } $deck] [regexp -all -line {^op$} $deck] \
        [regexp -inline -line {^\.options.*$} $deck] [regexp -inline -line {^\.temp.*$} $deck] \
        [regexp -all -line {^set num_threads=1$} $deck] [regexp -all -line {^\.include /models/fet.spice$} $deck] \
        [regexp -inline -line {^x0 .*$} $deck]
} -result {1 4 {{.options gmin=1e-18 abstol=1e-16 reltol=1e-6 vntol=1e-12 numdgt=12 itl1=1000}} {{.temp 25}} 1 1 {{x0 a_0 sleep_0 vgnd_0 vnb_0 vpb_0 vpwr_0 x_0 vpb_body_x0_0 vnb_body_x1_0 vnb_body_x2_0 vnb_body_x3_0 vpb_body_x4_0 vpb_body_x5_0 sky130_fd_sc_hd__lpflow_isobufsrc_1}}}

# The kit's clkinvkapwr_4 has its PMOS on VPB as X0, X1, X5, X7, X8 and
# X9, and its NMOS on VNB as X2, X3, X4 and X6.
test deck-2.2 {the supplies, the wells and each device's body source sit at their rails} -body {
    regexp -all -inline -line {^v_v\S+ .*$} [kit_deck lpflow_clkinvkapwr_4]
} -result {{v_vgnd_0 vgnd_0 0 dc 0} {v_vnb_0 vnb_0 0 dc 0} {v_vpb_0 vpb_0 0 dc 1.80} {v_vpwr_0 vpwr_0 0 dc 1.80} {v_vpb_body_x0_0 vpb_body_x0_0 0 dc 1.80} {v_vpb_body_x1_0 vpb_body_x1_0 0 dc 1.80} {v_vnb_body_x2_0 vnb_body_x2_0 0 dc 0} {v_vnb_body_x3_0 vnb_body_x3_0 0 dc 0} {v_vnb_body_x4_0 vnb_body_x4_0 0 dc 0} {v_vpb_body_x5_0 vpb_body_x5_0 0 dc 1.80} {v_vnb_body_x6_0 vnb_body_x6_0 0 dc 0} {v_vpb_body_x7_0 vpb_body_x7_0 0 dc 1.80} {v_vpb_body_x8_0 vpb_body_x8_0 0 dc 1.80} {v_vpb_body_x9_0 vpb_body_x9_0 0 dc 1.80}}

test deck-2.5 {each state prints every pin source and every body source} -body {
    set deck [kit_deck lpflow_clkinvkapwr_4]
    regexp -line {^print i\(.*$} $deck line
    list [regexp -all {i\(v_v[a-z]+_0\)} $line] [regexp -all {i\(v_vpb_body_x\d_0\)} $line] [regexp -all {i\(v_vnb_body_x\d_0\)} $line]
} -result {4 6 4}

test deck-2.3 {the latch deck has one instance per stored value with nodesets} -body {
    set deck [kit_deck lpflow_inputisolatch_1]
    list [regexp -all -line {^x\d+ } $deck] [regexp -all -line {^op$} $deck] \
        [regexp -all -inline -line {^\.nodeset v\((?:q_\d|x\d\.a_476_47#)\)=\S+$} $deck]
} -result {2 3 {{.nodeset v(q_0)=0} {.nodeset v(x0.a_476_47#)=1.8} {.nodeset v(q_1)=1.8} {.nodeset v(x1.a_476_47#)=0}}}

test deck-2.4 {tighter options reach the deck} -body {
    set corner [galeak::kit corner [file join $::project_root corners] tt_025C_1v80]
    set description [describe_kit_cell lpflow_clkinvkapwr_4]
    set states [galeak::states enumerate $description]
    set deck [galeak::deck leakage $template $description $corner {file m lines {}} n [list [list 0 $states {}]] {abstol 1e-17}]
    regexp -inline -line {^\.options.*$} $deck
} -result {{.options gmin=1e-18 abstol=1e-17 reltol=1e-6 vntol=1e-12 numdgt=12 itl1=1000}}

cleanupTests
