package require tcltest 2
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require rumble 0.1
namespace import ::rumble::leads::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [temporaryDirectory] leads_scratch]
file mkdir $scratch

proc write_scratch {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a small cell in the emitted schematic's form: one unit a half, its bias cell, and the top
set schematic {* small top
.subckt unit c b e rail sub
xq1 c b e sub npn13G2 Nx=1
xrb e rail sub rppd w=4e-6 l=2.74e-6 b=0
.ends
.subckt core inp inn outp outn bias_cb rail sub
xce_p1 mid_p inp emit_p1 rail sub unit
xce_n1 mid_n inn emit_n1 rail sub unit
xcbyp_1 emit_p1 emit_n1 cap_cmim w=44u l=44u
xcb_p1 outn bcb_p mid_p sub npn13G2 Nx=1
xcb_n1 outp bcb_n mid_n sub npn13G2 Nx=1
xstab_p bcb_p bias_cb sub rsil w=54u
+ l=2.57u b=0
xstab_n bcb_n bias_cb sub rsil w=54u l=2.57u b=0
xtie bias_cb rail cap_cmim w=15u l=15u
.ends
.subckt bias vcc out gnd sub
xh2 out nh vcc vcc sg13_hv_pmos w=200u l=1u
xhd nh nh vcc vcc sg13_hv_pmos w=200u l=1u
xrd nh gnd sub rppd w=1u l=10u b=0
.ends
.subckt top inp inn outp outn vcc gnd sub
xbias vcc bias_cb gnd sub bias
xcore inp inn outp outn bias_cb gnd sub core
.ends
}

# the same cell as an extraction writes it: flat, x1/n as x1_n, devices renumbered, wiring capacitors
set extracted {* top, extracted
.subckt top inp inn outp outn vcc gnd sub
X0 xcore_emit_p1 gnd sub rppd l=2.74u w=4u
X1 xcore_emit_n1 gnd sub rppd l=2.74u w=4u
X2 xcore_mid_p inp xcore_emit_p1 sub npn13g2 nx=1
X3 xcore_mid_n inn xcore_emit_n1 sub npn13g2 nx=1
X4 xcore_emit_p1 xcore_emit_n1 cap_cmim w=44u l=44u
X5 outn xcore_bcb_p xcore_mid_p sub npn13g2 nx=1
X6 outp xcore_bcb_n xcore_mid_n sub npn13g2 nx=1
X7 xcore_bcb_p bias_cb sub rsil w=54u l=2.57u
X8 xcore_bcb_n bias_cb sub rsil w=54u l=2.57u
X9 bias_cb gnd cap_cmim w=15u l=15u
X10 bias_cb xbias_nh vcc vcc sg13_hv_pmos w=200u l=1u
Cw0 xcore_bcb_p sub 1.2e-15
Cw1 xcore_bcb_p xcore_mid_p 3e-16
Rfloat0 xbias_nh 0 1e15
.ends top
}

set budget_table [write_scratch budget.csv {lead,group,net,touching,l_ph,r_ohm
ground,ground,gnd,xcore_emit_*,1,0
emitter_p,emitter,gnd_ground,xcore_emit_p*,0.5 1,0
emitter_n,emitter,gnd_ground,xcore_emit_n*,0.5 1,0
riser_p,emitter,xcore_emit_p*,xcore_emit_n*,0.5 1,0
riser_n,emitter,xcore_emit_n*,xcore_emit_p*,0.5 1,0
cb_p,cb,xcore_bcb_p,xcore_mid_p,0 0.5 1,0
cb_n,cb,xcore_bcb_n,xcore_mid_n,0 0.5 1,0
tie,tie,bias_cb,gnd,2,0
}]

proc flat_of {text} {
    flatten [parse $text netlist] top netlist
}

# the element of a flat netlist by name, as {name nodes tail}
proc element_of {flat name} {
    lsearch -inline -index 0 [dict get $flat elements] $name
}

proc nodes_of {flat name} {
    lindex [element_of $flat $name] 1
}

# the last case of the budget table: every lead at its longest
proc longest_leads {} {
    lindex [cases [read_table $::budget_table]] end 1
}

# flattening
test leads-1.1 "a unit's ballast inside the core takes the core's net names, x1/n written x1_n" -body {
    nodes_of [flat_of $schematic] xcore_xce_p1_xrb
} -result {xcore_emit_p1 gnd sub}

test leads-1.2 "a port takes the net of the level above, an inner net its path" -body {
    list [nodes_of [flat_of $schematic] xbias_xh2] [nodes_of [flat_of $schematic] xcore_xcb_n1]
} -result {{bias_cb xbias_nh vcc vcc} {outp xcore_bcb_n xcore_mid_n sub}}

test leads-1.3 "a continuation line is joined to its element" -body {
    element_of [flat_of $schematic] xcore_xstab_p
} -result {xcore_xstab_p {xcore_bcb_p bias_cb sub} {rsil w=54u l=2.57u b=0}}

test leads-1.4 "a two-terminal element inside a cell keeps its kind letter first" -body {
    set text ".subckt inner a b\ncw0 a mid 1e-15\nrw1 mid b 2\n.ends\n.subckt top p q\nxi p q inner\n.ends\n"
    lmap item [dict get [flat_of $text] elements] {lrange $item 0 1}
} -result {{c_xi_cw0 {p xi_mid}} {r_xi_rw1 {xi_mid q}}}

test leads-1.5 "ground nets 0 and gnd keep their names inside a cell" -body {
    set text ".subckt inner a\nr1 a 0 1\nr2 a gnd 1\n.ends\n.subckt top p\nxi p inner\n.ends\n"
    lmap item [dict get [flat_of $text] elements] {lindex $item 1}
} -result {{p 0} {p gnd}}

test leads-1.6 "a call with the wrong count of nodes fails with the instance" -body {
    flat_of ".subckt inner a b\nr1 a b 1\n.ends\n.subckt top p\nxi p inner\n.ends\n"
} -returnCodes error -result {xi: 1 nodes for the 2 ports of inner}

test leads-1.7 "a missing top cell fails" -body {
    flatten [parse $schematic netlist] nocell netlist
} -returnCodes error -result {netlist: no subcircuit nocell}

test leads-1.8 "parameters on a call of a cell of the netlist fail" -body {
    flat_of ".subckt inner a b\nr1 a b 1\n.ends\n.subckt top p q\nxi p q inner m=2\n.ends\n"
} -returnCodes error -result {xi: parameters of a call of inner are not flattened}

# parsing
test leads-2.1 "a garbled line fails with its line number" -body {
    parse ".subckt top a b\nxq1 a b \{bad sub npn13G2\n.ends\n" cells.spice
} -returnCodes error -match glob -result {cells.spice line 2: cannot read *bad*}

test leads-2.2 "an element kind the inserter does not read fails" -body {
    parse ".subckt top d g s\nm1 d g s s nmos\n.ends\n" cells.spice
} -returnCodes error -result {cells.spice line 2: element kind m is not read {m1 d g s s nmos}}

test leads-2.3 "a subcircuit with no .ends fails" -body {
    parse ".subckt top a b\nr1 a b 1\n" cells.spice
} -returnCodes error -result {cells.spice: .subckt top has no .ends}

test leads-2.4 "a control line in the netlist fails" -body {
    parse ".param x=1\n.subckt top a b\nr1 a b 1\n.ends\n" cells.spice
} -returnCodes error -result {cells.spice line 1: cannot read {.param x=1}}

test leads-2.5 "a parameter written with spaces round its = fails" -body {
    parse ".subckt top a b\nxr1 a b sub rppd w = 1u\n.ends\n" cells.spice
} -returnCodes error -result {cells.spice line 2: cannot read {xr1 a b sub rppd w = 1u}}

# the lead table
test leads-3.1 "the budget table gives six cases, the groups' values taken together" -body {
    lmap item [cases [read_table $budget_table]] {lindex $item 0}
} -result {{ground 1 pH, emitter 0.5 pH, cb 0 pH, tie 2 pH} {ground 1 pH, emitter 0.5 pH, cb 0.5 pH, tie 2 pH} {ground 1 pH, emitter 0.5 pH, cb 1 pH, tie 2 pH} {ground 1 pH, emitter 1 pH, cb 0 pH, tie 2 pH} {ground 1 pH, emitter 1 pH, cb 0.5 pH, tie 2 pH} {ground 1 pH, emitter 1 pH, cb 1 pH, tie 2 pH}}

test leads-3.2 "both halves' cb leads take the same value in a case" -body {
    lmap lead [lindex [cases [read_table $budget_table]] 1 1] {
        if {[dict get $lead group] ne "cb"} continue
        dict get $lead l_ph
    }
} -result {0.5 0.5}

test leads-3.3 "a table with another header fails" -body {
    read_table [write_scratch header.csv "lead,group,net,pins,l_ph,r_ohm\nground,ground,gnd,x*,1,0\n"]
} -returnCodes error -match glob -result {lead table */header.csv: header {lead group net pins l_ph r_ohm}, not {lead group net touching l_ph r_ohm}}

test leads-3.4 "a row with a field short fails with its line" -body {
    read_table [write_scratch short.csv "lead,group,net,touching,l_ph,r_ohm\nground,ground,gnd,x*,1,0\ntie,tie,bias_cb,2,0\n"]
} -returnCodes error -match glob -result {lead table */short.csv line 3: 5 fields, not 6}

test leads-3.5 "an inductance that is not a number fails" -body {
    read_table [write_scratch garbled.csv "lead,group,net,touching,l_ph,r_ohm\nground,ground,gnd,x*,1pH,0\n"]
} -returnCodes error -match glob -result {lead table */garbled.csv line 2: l_ph 1ph is not a number of 0 or more}

test leads-3.6 "a negative resistance fails" -body {
    read_table [write_scratch negative.csv "lead,group,net,touching,l_ph,r_ohm\nground,ground,gnd,x*,1,-0.1\n"]
} -returnCodes error -match glob -result {lead table */negative.csv line 2: r_ohm -0.1 is not a number of 0 or more}

test leads-3.7 "two leads of a group with unequal counts of values fail" -body {
    cases [read_table [write_scratch counts.csv "lead,group,net,touching,l_ph,r_ohm\ncb_p,cb,a,b,0 1,0\ncb_n,cb,c,d,0 0.5 1,0\n"]]
} -returnCodes error -result {lead cb_n: 3 values of l_ph where group cb has 2}

test leads-3.8 "a missing table fails with its path" -body {
    read_table [file join $scratch none.csv]
} -returnCodes error -match glob -result {lead table */none.csv: cannot be read}

# insertion into the schematic
test leads-4.1 "the ground return takes both halves' ballasts, and each emitter lead its own half's" -body {
    set flat [insert [flat_of $schematic] [longest_leads]]
    list [nodes_of $flat xcore_xce_p1_xrb] [nodes_of $flat xcore_xce_n1_xrb] \
        [element_of $flat lground] [element_of $flat lemitter_p] [element_of $flat lemitter_n]
} -result {{xcore_emit_p1 gnd_ground_emitter_p sub} {xcore_emit_n1 gnd_ground_emitter_n sub} {lground {gnd_ground gnd} 1e-12} {lemitter_p {gnd_ground_emitter_p gnd_ground} 1e-12} {lemitter_n {gnd_ground_emitter_n gnd_ground} 1e-12}}

test leads-4.2 "the paired bypass reaches each emitter through its riser" -body {
    set flat [insert [flat_of $schematic] [longest_leads]]
    list [nodes_of $flat xcore_xcbyp_1] [element_of $flat lriser_p] [element_of $flat lriser_n]
} -result {{xcore_emit_p1_riser_p xcore_emit_n1_riser_n} {lriser_p {xcore_emit_p1_riser_p xcore_emit_p1} 1e-12} {lriser_n {xcore_emit_n1_riser_n xcore_emit_n1} 1e-12}}

test leads-4.3 "the cb base lead sits between the cb bases and their stabilising resistor" -body {
    set flat [insert [flat_of $schematic] [longest_leads]]
    list [nodes_of $flat xcore_xcb_p1] [nodes_of $flat xcore_xstab_p] [element_of $flat lcb_p] [nodes_of $flat xcore_xcb_n1]
} -result {{outn xcore_bcb_p_cb_p xcore_mid_p sub} {xcore_bcb_p bias_cb sub} {lcb_p {xcore_bcb_p_cb_p xcore_bcb_p} 1e-12} {outp xcore_bcb_n_cb_n xcore_mid_n sub}}

test leads-4.4 "the tie branch sits between the tie node and its bypass, and the bias cell stays on the tie node" -body {
    set flat [insert [flat_of $schematic] [longest_leads]]
    list [nodes_of $flat xcore_xtie] [element_of $flat ltie] [nodes_of $flat xbias_xh2]
} -result {{bias_cb_tie gnd} {ltie {bias_cb_tie bias_cb} 2e-12} {bias_cb xbias_nh vcc vcc}}

test leads-4.5 "a pattern net gives each net that matches its own element, count times the value" -body {
    set text ".subckt top a1 a2 b\nc1 a1 b 1e-15\nc2 a2 b 1e-15\n.ends\n"
    set flat [insert [flat_of $text] [list [dict create lead r group r net a* touching b l_ph 1 r_ohm 0]]]
    list [element_of $flat lr_1] [element_of $flat lr_2]
} -result {{lr_1 {a1_r a1} 2e-12} {lr_2 {a2_r a2} 2e-12}}

test leads-4.6 "on a netlist with no wire resistance the lead's resistance goes in series" -body {
    set flat [insert [flat_of $schematic] [list [dict create lead tie group tie net bias_cb touching gnd l_ph 2 r_ohm 0.3]]]
    list [element_of $flat rtie] [element_of $flat ltie] [nodes_of $flat xcore_xtie]
} -result {{rtie {bias_cb_tie bias_cb_tie_r} 0.3} {ltie {bias_cb_tie_r bias_cb} 2e-12} {bias_cb_tie gnd}}

test leads-4.7 "a net that the table names and the netlist lacks fails with its name" -body {
    insert [flat_of $schematic] [list [dict create lead cb_p group cb net xcore_bcb_q touching xcore_mid_p l_ph 1 r_ohm 0]]
} -returnCodes error -result {lead cb_p: net xcore_bcb_q is not in the netlist}

test leads-4.8 "a lead whose net holds no element that touches its other nets fails" -body {
    insert [flat_of $schematic] [list [dict create lead cb_p group cb net xcore_bcb_p touching xcore_mid_n l_ph 1 r_ohm 0]]
} -returnCodes error -result {lead cb_p: no element on net xcore_bcb_p touches xcore_mid_n}

test leads-4.9 "the written netlist carries the leads and reads back" -body {
    set text [netlist_text [insert [flat_of $schematic] [longest_leads]] top]
    list [llength [dict get [flatten [parse $text again] top again] elements]] [lindex [split $text \n] 0]
} -result {21 {.subckt top inp inn outp outn vcc gnd sub}}

# insertion into a flat extraction
test leads-5.1 "each lead lands on the renumbered devices by the nets they touch" -body {
    set flat [insert [flat_of $extracted] [longest_leads]]
    lmap name {x0 x1 x4 x5 x6 x7 x9 x10} {nodes_of $flat $name}
} -result {{xcore_emit_p1 gnd_ground_emitter_p sub} {xcore_emit_n1 gnd_ground_emitter_n sub} {xcore_emit_p1_riser_p xcore_emit_n1_riser_n} {outn xcore_bcb_p_cb_p xcore_mid_p sub} {outp xcore_bcb_n_cb_n xcore_mid_n sub} {xcore_bcb_p bias_cb sub} {bias_cb_tie gnd} {bias_cb xbias_nh vcc vcc}}

test leads-5.2 "a wiring capacitor goes with the side whose nets it touches" -body {
    set flat [insert [flat_of $extracted] [longest_leads]]
    list [nodes_of $flat cw0] [nodes_of $flat cw1]
} -result {{xcore_bcb_p sub} {xcore_bcb_p_cb_p xcore_mid_p}}

test leads-5.3 "with wire resistance in the netlist only the lead's inductance goes in" -body {
    set text [string map {{X7 xcore_bcb_p bias_cb} {X7 xcore_bcb_p__1 bias_cb} {Cw0 xcore_bcb_p sub} {R0 xcore_bcb_p xcore_bcb_p__1 0.2}} $extracted]
    set flat [insert [flat_of $text] [list [dict create lead cb_p group cb net xcore_bcb_p touching xcore_mid_p l_ph 1 r_ohm 0.3]]]
    list [has_wire_resistance $flat] [element_of $flat rcb_p] [element_of $flat lcb_p]
} -result {1 {} {lcb_p {xcore_bcb_p_cb_p xcore_bcb_p} 1e-12}}

test leads-5.4 "a moved pin on a piece of the net fails, because leads are placed on whole nets" -body {
    set text [string map {{X5 outn xcore_bcb_p xcore_mid_p} {X5 outn xcore_bcb_p__2 xcore_mid_p}} $extracted]
    insert [flat_of $text] [list [dict create lead cb_p group cb net xcore_bcb_p touching xcore_mid_p l_ph 1 r_ohm 0]]
} -returnCodes error -result {lead cb_p: x5 sits on xcore_bcb_p__2, a piece of xcore_bcb_p, and leads are placed on whole nets only}

test leads-5.5 "a missing net of the flat case fails with its name" -body {
    insert [flat_of $extracted] [list [dict create lead tie group tie net xcore_bias_cb touching gnd l_ph 2 r_ohm 0]]
} -returnCodes error -result {lead tie: net xcore_bias_cb is not in the netlist}

file delete -force $scratch
cleanupTests
