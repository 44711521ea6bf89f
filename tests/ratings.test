package require tcltest 2
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require rumble 0.1
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import ::rumble::ratings::*

set scratch [makeDirectory ratings_scratch]

# the _rf card comes first, so a reader that takes any card starting with the name reads 9 V
set card_text {* thin oxide
.model sg13g2_lv_nmos_psp_rf pspnqs103va type = +1
+ VGS_MAX = 9 VGD_MAX = 9 VGB_MAX = 9
+ VDS_MAX = 9 VDB_MAX = 9 VSB_MAX = 9

.model sg13g2_lv_nmos_psp psp103va type = +1
+ level = 103.60 dlq = '-1.3721e-08 -((1-pre_layout)*2e-08 )'
* a comment within the card
+ VGS_MAX = 1.6 VGD_MAX = 1.6 VGB_MAX = 1.6
+ VDS_MAX = 1.6 VDB_MAX = 1.6 VSB_MAX = 1.6
}

set rated {
    sg13_lv_nmos {vgs_v 1.6 vgd_v 1.6 vgb_v 1.6 vds_v 1.6 vdb_v 1.6 vsb_v 1.6}
    sg13_hv_pmos {vgs_v 3.0 vgd_v 3.0 vgb_v 3.0 vds_v 3.0 vdb_v 1.6 vsb_v 1.6}
}

proc row {point device model kind value} {
    dict create point $point device $device model $model kind $kind value_v $value
}

set deck {* bias cell
XM1 n1 n1 0 0 sg13_lv_nmos w=1u l=0.13u m=2
xm2 out n1
+ gnd 0 SG13_LV_NMOS w = 2u l=0.13u
* XM9 a b c d sg13_lv_nmos
XMP1 n1 pg vdd vdd sg13_hv_pmos w={2 * wf} l=0.45u
XQ1 c b e npn13G2 Nx=1
R1 vdd out 1k
.param wf=1u
}

set log {No. of Data Rows : 1
r_xm1_vgs = 7.512000e-01
r_xm1_vgd = 0.000000e+00
r_xm1_vgb = 7.512000e-01
r_xm1_vds = 7.512000e-01
r_xm1_vdb = 7.512000e-01
r_xm1_vsb = 0.000000e+00
}

# the kit's ratings
test ratings-1.1 "thin oxide is rated 1.6 V throughout, thick oxide 3.0 V but 1.6 V from drain and source to bulk" -body {
    dict map {subckt rating} [read_ratings $env(PDK_ROOT)] {dict values $rating}
} -result {sg13_lv_nmos {1.6 1.6 1.6 1.6 1.6 1.6} sg13_lv_pmos {1.6 1.6 1.6 1.6 1.6 1.6} sg13_hv_nmos {3.0 3.0 3.0 3.0 1.6 1.6} sg13_hv_pmos {3.0 3.0 3.0 3.0 1.6 1.6}}

test ratings-1.2 "the ratings' keys" -body {
    dict keys [dict get [read_ratings $env(PDK_ROOT)] sg13_lv_pmos]
} -result {vgs_v vgd_v vgb_v vds_v vdb_v vsb_v}

test ratings-1.3 "a folder without the kit fails naming the file and its models" -body {
    read_ratings [file join $scratch nokit]
} -returnCodes error -match glob -result {the kit's file */nokit/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib is missing (it holds .model sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp)}

# parsing cards
test ratings-2.1 "the named card is read, not one whose name starts the same" -body {
    ratings_from_text $card_text cards.lib {sg13_lv_nmos sg13g2_lv_nmos_psp}
} -result {sg13_lv_nmos {vgs_v 1.6 vgd_v 1.6 vgb_v 1.6 vds_v 1.6 vdb_v 1.6 vsb_v 1.6}}

test ratings-2.2 "a missing card fails naming the file and the model" -body {
    ratings_from_text $card_text cards.lib {sg13_lv_pmos sg13g2_lv_pmos_psp}
} -returnCodes error -result {cards.lib has no card .model sg13g2_lv_pmos_psp}

test ratings-2.3 "a missing rating fails naming the file, the model and the name" -body {
    ratings_from_text [string map {" VSB_MAX = 1.6" ""} $card_text] cards.lib {sg13_lv_nmos sg13g2_lv_nmos_psp}
} -returnCodes error -result {cards.lib: .model sg13g2_lv_nmos_psp has no VSB_MAX}

test ratings-2.4 "a garbled rating fails naming the file, the model and the text" -body {
    ratings_from_text [string map {"VDS_MAX = 1.6" "VDS_MAX = 1.6.1"} $card_text] cards.lib {sg13_lv_nmos sg13g2_lv_nmos_psp}
} -returnCodes error -result {cards.lib: .model sg13g2_lv_nmos_psp: VDS_MAX = 1.6.1 is not a positive SPICE number}

test ratings-2.5 "a rating of 0 fails" -body {
    ratings_from_text [string map {"VGB_MAX = 1.6" "VGB_MAX = 0"} $card_text] cards.lib {sg13_lv_nmos sg13g2_lv_nmos_psp}
} -returnCodes error -result {cards.lib: .model sg13g2_lv_nmos_psp: VGB_MAX = 0 is not a positive SPICE number}

test ratings-2.6 "names in lower case are read" -body {
    dict get [ratings_from_text [string map {VDB_MAX vdb_max} $card_text] cards.lib {sg13_lv_nmos sg13g2_lv_nmos_psp}] \
        sg13_lv_nmos vdb_v
} -result 1.6

test ratings-2.7 "a card given twice fails" -body {
    ratings_from_text "$card_text$card_text" cards.lib {sg13_lv_nmos sg13g2_lv_nmos_psp}
} -returnCodes error -result {cards.lib has 2 cards .model sg13g2_lv_nmos_psp, not 1}

# instances
test ratings-3.1 "MOS instances with a continued line, in any case, without comments, HBTs or resistors" -body {
    mos_devices $deck
} -result {{name XM1 d n1 g n1 s 0 b 0 model sg13_lv_nmos} {name xm2 d out g n1 s gnd b 0 model sg13_lv_nmos} {name XMP1 d n1 g pg s vdd b vdd model sg13_hv_pmos}}

test ratings-3.2 "an instance of three nodes fails naming it" -body {
    mos_devices "XM3 a b c sg13_lv_pmos w=1u\n" bias.spice
} -returnCodes error -result {bias.spice: XM3 of sg13_lv_pmos has 3 nodes, not the four d g s b}

test ratings-3.3 "a name given twice, in another case, fails" -body {
    mos_devices "XM1 a b 0 0 sg13_lv_nmos\nxm1 a b 0 0 sg13_lv_nmos\n" bias.spice
} -returnCodes error -result {bias.spice: xm1 is named twice}

test ratings-3.4 "a deck without MOS instances has none" -body {
    mos_devices "XQ1 c b e npn13G2\n"
} -result {}

# control lines
test ratings-4.1 "at the top level, ground is written 0" -body {
    control_lines [lrange [mos_devices $deck] 0 0]
} -result {{let r_xm1_vgs = v(n1)} {let r_xm1_vgd = v(n1)-v(n1)} {let r_xm1_vgb = v(n1)} {let r_xm1_vds = v(n1)} {let r_xm1_vdb = v(n1)} {let r_xm1_vsb = 0} {print r_xm1_vgs r_xm1_vgd r_xm1_vgb r_xm1_vds r_xm1_vdb r_xm1_vsb}}

test ratings-4.2 "in an instance, ports take the outer nodes and the others the prefix; gnd stays 0" -body {
    control_lines [lrange [mos_devices $deck] 1 2] xbias {out o VDD vdd_in}
} -result {{let r_xm2_vgs = v(xbias.n1)} {let r_xm2_vgd = v(xbias.n1)-v(o)} {let r_xm2_vgb = v(xbias.n1)} {let r_xm2_vds = v(o)} {let r_xm2_vdb = v(o)} {let r_xm2_vsb = 0} {let r_xmp1_vgs = v(xbias.pg)-v(vdd_in)} {let r_xmp1_vgd = v(xbias.pg)-v(xbias.n1)} {let r_xmp1_vgb = v(xbias.pg)-v(vdd_in)} {let r_xmp1_vds = v(xbias.n1)-v(vdd_in)} {let r_xmp1_vdb = v(xbias.n1)-v(vdd_in)} {let r_xmp1_vsb = v(vdd_in)-v(vdd_in)} {print r_xm2_vgs r_xm2_vgd r_xm2_vgb r_xm2_vds r_xm2_vdb r_xm2_vsb} {print r_xmp1_vgs r_xmp1_vgd r_xmp1_vgb r_xmp1_vds r_xmp1_vdb r_xmp1_vsb}}

test ratings-4.3 "a port mapped to ground is written 0" -body {
    lindex [control_lines [lrange [mos_devices $deck] 2 2] xbias {vdd 0}] 0
} -result {let r_xmp1_vgs = v(xbias.pg)}

test ratings-4.4 "a source that is not ground and a drain that is write -v()" -body {
    lindex [control_lines [list {name XM5 d 0 g a s b b 0 model sg13_lv_nmos}]] 3
} -result {let r_xm5_vds = -v(b)}

test ratings-4.5 "no print line holds more than six vectors" -body {
    set devices [lmap n {1 2 3} {dict create name XM$n d a g b s 0 b 0 model sg13_lv_nmos}]
    lmap line [control_lines $devices] {
        if {![string match print* $line]} continue
        expr {[llength $line] - 1}
    }
} -result {6 6 6}

test ratings-4.6 "no device fails" -body {
    control_lines {}
} -returnCodes error -result {no MOS device to rate}

test ratings-4.7 "a port map without a prefix fails" -body {
    control_lines [mos_devices $deck] "" {vdd vdd_in}
} -returnCodes error -result {a port map needs the prefix of its instance}

test ratings-4.8 "a node ngspice cannot read in an expression fails naming the device" -body {
    control_lines [list {name XM5 d n-1 g a s 0 b 0 model sg13_lv_nmos}]
} -returnCodes error -result {device XM5: node n-1 cannot stand in an ngspice expression}

# ngspice prints six or seven digits, so sums of the rows hold to 1e-5 V
test ratings-4.9 "ngspice computes the lines in an instance, and the rows read back" -body {
    set cell [string map {"* bias cell" ".subckt bias vdd out" ".param wf=1u" ".ends"} $deck]
    set cell [string map {"XMP1 n1 pg" "XMP1 pg pg" "XQ1 c b e npn13G2 Nx=1" "R2 vdd n1 2k\nR3 pg 0 20k"} $cell]
    set devices [mos_devices $cell]
    set lines [list "* ratings round trip" ".lib cornerMOSlv.lib mos_tt" ".lib cornerMOShv.lib mos_tt" ".param wf=1u" \
        $cell "V1 vdd_in 0 1.2" "xbias vdd_in o bias" ".control" op \
        {*}[control_lines $devices xbias {vdd vdd_in out o}] ".endc" ".end"]
    set path [write_lines [file join $scratch round.sp] $lines]
    set text [::rumble::ngspice::run [::rumble::ngspice::prepare [file join $scratch round] $path]]
    set values {}
    foreach row [read_values $text $devices tt] {
        dict set values [dict get $row device]_[dict get $row kind] [dict get $row value_v]
    }
    set diode [dict get $values XM1_vgs]
    list [llength [dict keys $values]] [expr {$diode > 0.3 && $diode < 1.2}] \
        [expr {[dict get $values XM1_vds] == $diode}] [expr {[dict get $values xm2_vgs] == $diode}] \
        [dict get $values XM1_vgd] [dict get $values xm2_vsb] [dict get $values XMP1_vsb] \
        [expr {abs([dict get $values xm2_vds] - [dict get $values xm2_vgs] + [dict get $values xm2_vgd]) < 1e-5}] \
        [expr {[dict get $values XMP1_vgs] < 0 && [dict get $values XMP1_vgs] == [dict get $values XMP1_vds]}]
} -result {18 1 1 1 0.0 0.0 0.0 1 1}

# reading a log
test ratings-5.1 "a log reads as one row a kind" -body {
    read_values $log [lrange [mos_devices $deck] 0 0] tt_27
} -result {{point tt_27 device XM1 model sg13_lv_nmos kind vgs value_v 0.7512} {point tt_27 device XM1 model sg13_lv_nmos kind vgd value_v 0.0} {point tt_27 device XM1 model sg13_lv_nmos kind vgb value_v 0.7512} {point tt_27 device XM1 model sg13_lv_nmos kind vds value_v 0.7512} {point tt_27 device XM1 model sg13_lv_nmos kind vdb value_v 0.7512} {point tt_27 device XM1 model sg13_lv_nmos kind vsb value_v 0.0}}

test ratings-5.2 "a missing line fails naming the point, the device and the vector" -body {
    read_values [string map {"r_xm1_vdb = 7.512000e-01\n" ""} $log] [lrange [mos_devices $deck] 0 0] ff_m40
} -returnCodes error -result {point ff_m40: device XM1: no value printed for r_xm1_vdb}

test ratings-5.3 "a garbled number fails naming the point, the device, the vector and the text" -body {
    read_values [string map {"r_xm1_vgb = 7.512000e-01" "r_xm1_vgb = 7.51.2e-01"} $log] [lrange [mos_devices $deck] 0 0] vdd_0
} -returnCodes error -result {point vdd_0: device XM1: r_xm1_vgb = 7.51.2e-01 is not a number}

test ratings-5.4 "a nan fails" -body {
    read_values [string map {"r_xm1_vsb = 0.000000e+00" "r_xm1_vsb = nan"} $log] [lrange [mos_devices $deck] 0 0] ss_125
} -returnCodes error -result {point ss_125: device XM1: r_xm1_vsb = nan is not a number}

test ratings-5.5 "a device of another log fails" -body {
    read_values $log [lrange [mos_devices $deck] 1 1] tt_27
} -returnCodes error -result {point tt_27: device xm2: no value printed for r_xm2_vgs}

# the largest
set low [row tt_27 XM1 sg13_lv_nmos vgs 1.2]
set high [row vdd_0 xm2 sg13_lv_nmos vgs -1.3]

test ratings-6.1 "the greatest magnitude, negative, wins with the rows in either order" -body {
    list [largest [list $low $high] vgs] [largest [list $high $low] vgs]
} -result {{vgs {device xm2 point vdd_0 value_v -1.3 model sg13_lv_nmos}} {vgs {device xm2 point vdd_0 value_v -1.3 model sg13_lv_nmos}}}

test ratings-6.2 "of equal magnitudes the first row wins" -body {
    set other [row ff_m40 XM1 sg13_lv_nmos vgs 1.3]
    list [dict get [largest [list $high $other] vgs] vgs point] [dict get [largest [list $other $high] vgs] vgs point]
} -result {vdd_0 ff_m40}

test ratings-6.3 "each kind on its own" -body {
    largest [list $low [row ss_125 XM1 sg13_lv_nmos vds 0.4] $high] {vgs vds}
} -result {vgs {device xm2 point vdd_0 value_v -1.3 model sg13_lv_nmos} vds {device XM1 point ss_125 value_v 0.4 model sg13_lv_nmos}}

test ratings-6.4 "a kind without rows fails naming it" -body {
    largest [list $low] {vgs vgd}
} -returnCodes error -result {no row of kind vgd}

# checking
test ratings-7.1 "1.6 V passes, 1.6001 V and -1.6001 V fail" -body {
    check [list [row tt_27 XM1 sg13_lv_nmos vgs 1.6] [row ff_m40 XM1 sg13_lv_nmos vds 1.6001] \
        [row vdd_0 xm2 sg13_lv_nmos vgd -1.6001] [row ss_125 xm2 sg13_lv_nmos vsb -1.6]] $rated
} -result {{device XM1 point ff_m40 kind vds value_v 1.6001 rating_v 1.6} {device xm2 point vdd_0 kind vgd value_v -1.6001 rating_v 1.6}}

test ratings-7.2 "thick oxide passes 2.9 V from the gate but fails 1.7 V from the drain to the bulk" -body {
    check [list [row tt_27 XMP1 sg13_hv_pmos vgs -2.9] [row tt_27 XMP1 sg13_hv_pmos vdb -1.7]] $rated
} -result {{device XMP1 point tt_27 kind vdb value_v -1.7 rating_v 1.6}}

test ratings-7.3 "a row of a model without a rating fails naming it" -body {
    check [list [row tt_27 XQ1 npn13g2 vgs 0.9]] $rated
} -returnCodes error -result {device XQ1 at point tt_27: model npn13g2 has no rating (rated: sg13_lv_nmos, sg13_hv_pmos)}

test ratings-7.4 "a row of a kind without a rating fails naming it" -body {
    check [list [row tt_27 XM1 sg13_lv_nmos vgx 0.9]] $rated
} -returnCodes error -result {device XM1 at point tt_27: model sg13_lv_nmos has no rating of vgx}

test ratings-7.5 "no rows fail" -body {
    check {} $rated
} -returnCodes error -result {no row to check}

test ratings-7.6 "the rows of a log against the kit's ratings" -body {
    check [read_values $log [lrange [mos_devices $deck] 0 0] tt_27] [read_ratings $env(PDK_ROOT)]
} -result {}

# the table
test ratings-8.1 "the largest as a markdown table, magnitudes against the ratings" -body {
    format_largest [largest [list $low [row ss_125 XMP1 sg13_hv_pmos vds -2.5]] {vgs vds}] $rated
} -result {{| kind | largest (V) | device | point | rating (V) |} |---|---|---|---|---| {| vgs | 1.2000 | XM1 | tt_27 | 1.6 |} {| vds | 2.5000 | XMP1 | ss_125 | 3 |}}

test ratings-8.2 "a model without a rating fails" -body {
    format_largest [largest [list [row tt_27 XM7 sg13_lv_pmos vgs 1.0]] vgs] $rated
} -returnCodes error -result {device XM7 at point tt_27: model sg13_lv_pmos has no rating (rated: sg13_lv_nmos, sg13_hv_pmos)}

# the hbt's card and the process specification's limits
set hbt_text {* two subcircuits hold a card of the same name
.subckt npn13G2 c b e bn
.param Nx=1
Qnpn13G2 c b e s1 t npn13G2_NX_vbic
.model npn13G2_NX_vbic npn
+ level = 9
+ vbe_max = 1.6
+ vbc_max = 5.1
+ vce_max = 1.6
.ends npn13G2
.subckt npn13G2_5t c b e bn t
.model npn13G2_NX_vbic npn
+ vbe_max = 9 vbc_max = 9 vce_max = 9
.ends npn13G2_5t
}

test ratings-9.1 "the kit's npn13G2 card" -body {
    read_hbt_card $env(PDK_ROOT)
} -result {vbe_v 1.6 vbc_v 5.1 vce_v 1.6}

test ratings-9.2 "the card inside npn13G2 is read, not the one of npn13G2_5t" -body {
    hbt_card_from_text $hbt_text hbt.lib npn13G2 npn13G2_NX_vbic
} -result {vbe_v 1.6 vbc_v 5.1 vce_v 1.6}

test ratings-9.3 "a missing rating, a garbled one and a missing subcircuit fail naming them" -body {
    list [catch {hbt_card_from_text [string map {"+ vce_max = 1.6" ""} $hbt_text] hbt.lib npn13G2 npn13G2_NX_vbic} one] $one \
        [catch {hbt_card_from_text [string map {"vbc_max = 5.1" "vbc_max = 5.1v1"} $hbt_text] hbt.lib npn13G2 npn13G2_NX_vbic} two] $two \
        [catch {hbt_card_from_text $hbt_text hbt.lib npn13G2l npn13G2l_NX_vbic} three] $three
} -match glob -result {1 {hbt.lib: .model npn13G2_NX_vbic has no VCE_MAX} 1 {hbt.lib: .model npn13G2_NX_vbic: VBC_MAX = 5.1v1 is not a positive SPICE number} 1 {hbt.lib*npn13G2l*}}

test ratings-9.4 "a folder without the kit fails naming the file" -body {
    read_hbt_card [file join $scratch nokit]
} -returnCodes error -match glob -result {the kit's file */nokit/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_hbt_mod.lib is missing (it holds .model npn13G2_NX_vbic)}

test ratings-9.5 "npn13G2 instances in any case, with their nodes; three nodes fail" -body {
    list [hbt_devices "XQ1 c b e sub NPN13G2 Nx=1\nxm1 d g s b sg13_lv_nmos w=1u\nxq2 n1\n+ vdd n2 sub npn13g2 nx=4\n"] \
        [catch {hbt_devices "xq3 c b e npn13G2 Nx=1\n" bias.spice} message] $message
} -result {{{name XQ1 c c b b e e bn sub model npn13g2} {name xq2 c n1 b vdd e n2 bn sub model npn13g2}} 1 {bias.spice: xq3 of npn13G2 has 3 nodes, not the four c b e bn}}

test ratings-9.14 "hbt lines in an instance: ports take the outer nodes, Vce and Vcb each; no device fails" -body {
    list [hbt_control_lines [list [dict create name xq1 c nh b vdd e nsh bn sub]] xdut {vdd nvdd}] \
        [catch {hbt_control_lines {}} message] $message
} -result {{{let r_xq1_vce = v(xdut.nh)-v(xdut.nsh)} {let r_xq1_vcb = v(xdut.nh)-v(nvdd)} {print r_xq1_vce r_xq1_vcb}} 1 {no npn13G2 to rate}}

test ratings-9.6 "a base on a supply is a shield's, any other base is not" -body {
    list [hbt_class {b VDD} {vdd vcc gnd}] [hbt_class {b nbr} {vdd vcc gnd}] [hbt_class {b gnd} {vdd vcc gnd}]
} -result {shield hbt shield}

test ratings-9.7 "MOS classes, and a model of none fails" -body {
    list [mos_class SG13_LV_PMOS] [mos_class sg13_hv_nmos] [catch {mos_class sg13_lv_nmos_rf} message] $message
} -result {lv hv 1 {model sg13_lv_nmos_rf is of no MOS class (lv, hv)}}

test ratings-9.8 "the limits: the kit's cards for MOS, BVCEO under the card's vce_max, BVCBO for shields and Vcb" -body {
    set limits [figure_limits [read_ratings $env(PDK_ROOT)] [read_hbt_card $env(PDK_ROOT)]]
    list [llength [dict keys $limits]] [lmap figure {vgs_lv_v vdb_lv_v vgs_hv_v vds_hv_v vdb_hv_v vsb_hv_v vce_hbt_v vce_shield_v vcb_hbt_v} {
        lindex [dict get $limits $figure] 0
    }]
} -result {15 {1.6 1.6 3.0 3.0 1.6 1.6 1.4 3.8 3.8}}

test ratings-9.9 "the stricter of the card and the specification, and the least of a class, in either order" -body {
    set ratings [dict create sg13_lv_nmos {vgs_v 1.6 vds_v 1.6 vgd_v 1.6 vgb_v 1.6 vdb_v 1.5 vsb_v 1.6} \
        sg13_lv_pmos {vgs_v 1.6 vds_v 1.4 vgd_v 1.6 vgb_v 1.6 vdb_v 1.6 vsb_v 1.6} \
        sg13_hv_nmos {vgs_v 3 vds_v 3 vgd_v 3 vgb_v 3 vdb_v 1.6 vsb_v 1.6} sg13_hv_pmos {vgs_v 3 vds_v 3 vgd_v 3 vgb_v 3 vdb_v 1.6 vsb_v 1.6}]
    set card {vbe_v 1.6 vbc_v 3.5 vce_v 1.3}
    set limits [figure_limits $ratings $card]
    list [lindex [dict get $limits vdb_lv_v] 0] [lindex [dict get $limits vds_lv_v] 0] [lindex [dict get $limits vce_hbt_v] 0] \
        [lindex [dict get $limits vcb_hbt_v] 0] [lindex [dict get $limits vce_shield_v] 0]
} -result {1.5 1.4 1.3 3.5 3.8}

test ratings-9.10 "a class whose card lacks a rating fails naming it" -body {
    figure_limits {sg13_lv_nmos {vgs_v 1.6}} {vbe_v 1.6 vbc_v 5.1 vce_v 1.6}
} -returnCodes error -result {the kit's ratings hold no vgs of sg13_lv_pmos, of class lv}

# a case at each new limit and just past it, through the rows that the report judges
test ratings-9.11 "each new limit holds at its value and fails 1 mV past it" -body {
    set limits [figure_limits [read_ratings $env(PDK_ROOT)] [read_hbt_card $env(PDK_ROOT)]]
    set result {}
    foreach figure {vdb_hv_v vsb_hv_v vgs_hv_v vce_hbt_v vce_shield_v vcb_hbt_v} {
        set limit [lindex [dict get $limits $figure] 0]
        foreach value [list $limit [expr {$limit + 0.001}]] {
            lappend result [::rumble::biasbench::past_limits [list [list $figure $limit $value p d 0.0 p d]]] \
                [::rumble::biasbench::past_limits [list [list $figure $limit 0.0 p d $value p d]]]
        }
    }
    set result
} -result {{} {} vdb_hv_v vdb_hv_v {} {} vsb_hv_v vsb_hv_v {} {} vgs_hv_v vgs_hv_v {} {} vce_hbt_v vce_hbt_v {} {} vce_shield_v vce_shield_v {} {} vcb_hbt_v vcb_hbt_v}

test ratings-9.12 "signoff's configuration holds the generated rows of every limit" -body {
    set limits [figure_limits [read_ratings $env(PDK_ROOT)] [read_hbt_card $env(PDK_ROOT)]]
    set rows [rows_toml $limits [::rumble::ratings::rows_generator]]
    set toml [::rumble::ngspice::read_file [file join [file dirname [file dirname [file normalize [info script]]]] signoff cascode135.toml]]
    list [expr {[string first $rows $toml] >= 0}] [regexp -all {\[\[spec\]\]} $rows] [regexp -all {\[\[goal\]\]} $rows]
} -result {1 30 30}

test ratings-9.13 "each rating gives a stretch row and its goal with vdd on, and both with vdd off, at the three temperatures" -body {
    set rows [rows_toml {vdb_hv_v {1.6 what source}} generator]
    string map {\n |} $rows
} -result {# generator||[[spec]]|name = "rating_vdb_hv"|figure = "bias.vdb_hv_v"|max = 1.6|unit = "V"|stretch = true|at = {temp = [-40, 27, 125]}|about = "what; source"||[[goal]]|figure = "spec.rating_vdb_hv.schematic"|max = 1.6||[[spec]]|name = "rating_vdb_hv_off"|figure = "bias.vdb_hv_v"|max = 1.6|unit = "V"|stretch = true|at = {vdd = [0], temp = [-40, 27, 125]}|about = "what, with vdd at 0 V and vcc up; source"||[[goal]]|figure = "spec.rating_vdb_hv_off.schematic"|max = 1.6|}

cleanupTests
