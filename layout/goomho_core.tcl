# ============================================================================
# goomho_core.tcl    Magic layout of goomho_core from the kit's generators
# ============================================================================
# Usage: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/
#        sky130A.magicrc layout/goomho_core.tcl, from the repository root,
#        with GOOMHO_OUT naming the output folder (default build/layout).
# Writes goomho_core.gds with the cells goomho_mirror, goomho_steer and
# goomho_integrator under it. Every length is in um, on the 5 nm grid.

set out [expr {[info exists env(GOOMHO_OUT)] ? $env(GOOMHO_OUT) : "build/layout"}]
file mkdir $out

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
# a length on the 5 nm grid, as Magic reads it
proc g {v} {
    return [format %.3fum [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] \
        [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]
    paint $layer
}

# straight wire of width w between two points on one axis, its ends
# carried on by half its width so that corners fill
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    } else {
        rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    }
}

# vias with their metal pads: metal1-2, metal2-3, metal3-4
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc via12 {x y} {via1 $x $y; via2 $x $y}
# narrow forms for strips 0.44 um apart: pads 0.26 across, 0.32 along y
proc via1v {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2v {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# a kit device, generated once for each set of parameters, with its
# origin placed at (x, y) in the cell being edited
array set device_cell {}
proc block {name} {
    global block_cell
    set block_cell $name
    load $name
}
proc device {kind x y args} {
    global device_cell block_cell
    set key "$kind $args"
    if {![info exists device_cell($key)]} {
        load goomho_scratch
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$kind scratch_device {*}$args
        select cell scratch_device
        set device_cell($key) [instance list celldef]
        delete
        load $block_cell
    }
    box values 0 0 0 0
    getcell $device_cell($key) child 0 0 parent [g $x] [g $y]
    select clear
}

# a metal3 pad of the minimum area around a via stack
proc pad3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# a port label on metal, at the centre of a small box
proc port {name layer x y} {
    box values [g [expr {$x - 0.1}]] [g [expr {$y - 0.1}]] \
        [g [expr {$x + 0.1}]] [g [expr {$y + 0.1}]]
    label $name c $layer
}

# MOS geometry of the kit's generator, both gate contacts drawn, L >= 0.33:
# strip s and finger f of nf counted from the left, the gate contact's
# centre line above and below the diffusion, the guard ring's centre line
proc strip_x {nf l s} {expr {($s - $nf / 2.0) * ($l + 0.29)}}
proc finger_x {nf l f} {expr {($f + 0.5 - $nf / 2.0) * ($l + 0.29)}}
proc pad_y {type w} {expr {$w / 2.0 + ($type eq "pfet" ? 0.32 : 0.275)}}
proc ring_x {nf l} {expr {($nf * ($l + 0.29) + 1.14) / 2.0}}
proc ring_y {type w} {expr {[pad_y $type $w] + 0.51}}

# ----------------------------------------------------------------------------
# goomho_mirror
# ----------------------------------------------------------------------------
# One row of 58 PMOS fingers (W = 16, L = 4) in a guard ring: four dummies
# (one unit) at each end, then 25 drain strips, each between two fingers,
# each a half unit of W = 32. Column k (-12..12) is drain strip 29 + 2k.
# Each unit holds two columns at +-k, so every unit's centroid is the
# array's centre; the half unit R is the centre column. S and N sit at +-7
# and +-8, where k^2 is near the inputs' mean, so a quadratic gradient also
# nearly cancels. Above each column, a cascode half (W = 4, L = 1) takes the
# column's drain on its left strip. The NMOS row is the same at W = 4,
# L = 16: 18 fingers, columns I O R O I at +-2, +-1, 0, each with its
# cascode half below it. The replicas and the start-up stack stand at the
# right: the eight series start-up PMOS are one eight-finger device whose
# inner strips are left open.

# unit of each PMOS column, from the left
set pmos_columns {J I H G N S F E D C B A R A B C D E F S N G H I J}
# gate row of each PMOS unit: every unit's gates join the ID row
set pmos_gate_row {A ID B ID C ID D ID E ID F ID G ID H ID I ID J ID S ID N ID R ID}
set nmos_columns {I O R O I}

# output of each unit's cascode
set pmos_output {A ID B ID C ID D ID E ID F ID G ID H ID I ID J ID S ISRC N NREF R VCN}
set nmos_output {I NREF O ISNK R VCP}

# finger sizes of the two arrays, four fingers a unit
array set pa {w 16 l 4 nf 58}
array set na {w 4 l 16 nf 18}
# x of column k (its drain strip), and the half widths of the two rings
proc pcol {k} {global pa; expr {2 * $k * ($pa(l) + 0.29)}}
proc ncol {k} {global na; expr {2 * $k * ($na(l) + 0.29)}}
set hx_p [ring_x $pa(nf) $pa(l)]
set hx_n [ring_x $na(nf) $na(l)]
# outer edge of the outermost column's fingers, for the gate rows' ends
set pgate_end [expr {[finger_x $pa(nf) $pa(l) 53] + 0.9}]
set ngate_end [expr {[finger_x $na(nf) $na(l) 13] + 0.9}]

# rows (y) of the mirror cell
set y_pb   0.0     ;# PMOS finger row
set y_pc   16.0    ;# PMOS cascode row
set y_vdd  -2.0    ;# VDD bus, metal3
set y_xjmp -0.4    ;# PMOS drain to cascode jumper start
set y_nb   -17.0   ;# NMOS finger row
set y_nc   -23.0   ;# NMOS cascode row
set y_vss  -16.55  ;# VSS bus, metal3
set y_yjmp -17.3   ;# NMOS drain to cascode jumper start
set y_ms   -22.0   ;# VCP start-up device
set y_nbw  -29.5   ;# NB line, metal2
set y_top  23.0    ;# top of the ISNK side line
# gate rows between the two arrays, metal2
array set row_y {ID -10.0 VCN -11.0 VCP -12.0 NREF -13.0}
# tracks joining the two columns of each unit, metal3
array set xtrack_y {A 0.2 B 1.0 C 1.8 D 2.6 E 3.4 F 4.2 S 5.0 N 5.8 G 6.6 H 7.4 I 8.2 J 9.0}
array set ytrack_y {O -17.8 I -18.6}
# output tracks, metal3
array set ptrack_y {ID 19.6 NREF 20.4 VCN 21.2 ISRC 22.0}
array set ntrack_y {NREF -26.6 VCP -27.4 ISNK -28.2}
# cascode gate lines down and up to the gate rows, metal1, beside the rings
set x_vcp1 [expr {$hx_p + 1.02}]
set x_vcn1 [expr {$hx_n + 0.82}]
# replicas: XMPB and the start-up stack beside the PMOS row, XMNB and XMNS
# beside the NMOS row
set x_mpb  [expr {$x_vcp1 + 4.5}]
set x_mps  [expr {$x_mpb + [ring_x 1 6] + 1.0 + [ring_x 8 2]}]
set x_pend [expr {$x_mps + [ring_x 8 2] + 0.3}]
set x_mnb  [expr {$x_vcn1 + 0.285 + [ring_x 1 8]}]
set x_nend [expr {$x_mnb + [ring_x 1 8] + 0.3}]
# side lines, metal3
set x_id   [expr {-$hx_n - 1.82}]
set x_nref [expr {$x_id - 1.5}]
set x_vcn  [expr {max($x_pend + 1.0, $x_nend) + 2.0}]
set x_vcp  [expr {$x_vcn + 1.5}]
set x_isnk [expr {$x_vcn + 3.0}]
set x_edge [expr {$x_vcn + 6.0}]

proc draw_mirror {} {
    global pmos_columns pmos_gate_row nmos_columns pmos_output nmos_output
    global y_pb y_pc y_vdd y_xjmp y_nb y_nc y_vss y_yjmp y_ms y_nbw y_top
    global row_y ptrack_y ntrack_y xtrack_y ytrack_y pa na
    global hx_p hx_n pgate_end ngate_end x_mpb x_mps x_pend x_mnb x_nend
    global x_id x_nref x_vcn x_vcp x_isnk x_edge x_vcp1 x_vcn1

    block goomho_mirror
    # ---- PMOS array ----
    set nf $pa(nf); set l $pa(l); set w $pa(w)
    # half width of a gate contact pad
    set gh [expr {$l / 2.0 - 0.02}]
    device pfet_01v8 0 $y_pb w $w l $l nf $nf guard 1 viagl 100 viagr 100
    set hx $hx_p
    set py [pad_y pfet $w]
    rect nwell [expr {-$hx - 0.265}] [expr {$y_pb - [ring_y pfet $w] - 0.265}] \
        $x_pend [expr {$y_pc + 2.8}]
    # VDD bus on every source and dummy strip, and on the ring's sides
    wire metal3 2.0 [expr {-$hx - 0.2}] $y_vdd [expr {$x_pend - 0.3}] $y_vdd
    for {set s 0} {$s <= $nf} {incr s} {
        if {$s <= 4 || $s >= 54 || $s % 2 == 0} {
            via12 [strip_x $nf $l $s] $y_vdd
        }
    }
    via12 [expr {-$hx}] $y_vdd
    via12 $hx $y_vdd
    # dummy gates to VDD through their top contacts
    foreach {f0 f1 s} {0 3 2 54 57 56} {
        wire metal1 0.23 [expr {[finger_x $nf $l $f0] - $gh}] [expr {$y_pb + $py}] \
            [expr {[finger_x $nf $l $f1] + $gh}] [expr {$y_pb + $py}]
        wire metal1 0.23 [strip_x $nf $l $s] [expr {$y_pb + $w / 2.0 - 0.1}] \
            [strip_x $nf $l $s] [expr {$y_pb + $py}]
    }
    # columns: gates to their row, drain up to the cascode, cascode to its track
    set k -12
    foreach unit $pmos_columns {
        set s [expr {29 + 2 * $k}]
        set x [strip_x $nf $l $s]
        set gate_y $row_y([dict get $pmos_gate_row $unit])
        foreach f [list [expr {$s - 1}] $s] {
            set xf [finger_x $nf $l $f]
            wire metal1 0.3 $xf [expr {$y_pb - $py + 0.1}] $xf [expr {$gate_y - 0.16}]
            via1 $xf $gate_y
        }
        device pfet_01v8 [expr {$x + 0.645}] $y_pc w 4 l 1 nf 1 guard 0
        via1 $x $y_xjmp
        wire metal2 0.32 $x $y_xjmp $x $y_pc
        via1 $x $y_pc
        if {$unit ne "R"} {
            via2 $x $xtrack_y($unit)
            if {$k > 0} {
                wire metal3 0.4 [expr {-$x}] $xtrack_y($unit) $x $xtrack_y($unit)
            }
        }
        set xo [expr {$x + 1.29}]
        set ty $ptrack_y([dict get $pmos_output $unit])
        via1 $xo $y_pc
        wire metal2 0.32 $xo $y_pc $xo $ty
        via2 $xo $ty
        incr k
    }
    # cascode gate line VCP along the top contacts, down to the VCP row
    set x0 [strip_x $nf $l 5]
    wire metal1 0.23 [expr {$x0 + 0.165}] [expr {$y_pc + 2.32}] [expr {$x_vcp1 + 0.15}] [expr {$y_pc + 2.32}]
    wire metal1 0.3 $x_vcp1 [expr {$y_pc + 2.435}] $x_vcp1 [expr {$row_y(VCP) - 0.16}]
    via1 $x_vcp1 $row_y(VCP)

    # ---- PMOS replicas: VCP diode and VCN start-up stack ----
    # XMPB W = 1, L = 6: left strip VCP, right strip VDD
    set xb $x_mpb; set lb 6
    device pfet_01v8 $xb $y_vdd w 1 l $lb nf 1 guard 1
    set sb [expr {($lb + 0.29) / 2.0}]
    set pyb [expr {$y_vdd + [pad_y pfet 1]}]
    wire metal1 0.23 [expr {$xb + $lb / 2.0 - 0.02}] $pyb $x_vcp1 $pyb
    wire metal1 0.23 [expr {$xb - $sb}] [expr {$y_vdd + 0.4}] [expr {$xb - $sb}] $pyb
    via12 [expr {$xb + $sb}] $y_vdd
    # XMPS1..XMPS8 W = 2, L = 2: eight fingers in series, strip 0 VCN,
    # strip 8 VDD, strips 1..7 PS1..PS7 left open; gates PB joined along
    # the top contacts
    set xs $x_mps
    device pfet_01v8 $xs $y_vdd w 2 l 2 nf 8 guard 1
    set xv [expr {$xs + [strip_x 8 2 8]}]
    set xc [expr {$xs + [strip_x 8 2 0]}]
    via12 $xv $y_vdd
    via1 $xc $y_vdd
    wire metal2 0.32 $xc $y_vdd $xc $row_y(VCN)
    set pys [expr {$y_vdd + [pad_y pfet 2]}]
    wire metal1 0.23 [expr {$xs + [finger_x 8 2 0] - 0.98}] $pys \
        [expr {$xs + [finger_x 8 2 7] + 0.98}] $pys
    set xg [expr {$xs + [finger_x 8 2 7]}]
    via1 $xg $pys
    wire metal2 0.3 $xg $pys $x_edge $pys

    # ---- NMOS array ----
    set nf $na(nf); set l $na(l); set w $na(w)
    set gh [expr {$l / 2.0 - 0.02}]
    device nfet_01v8 0 $y_nb w $w l $l nf $nf guard 1 viagl 100 viagr 100
    set hx $hx_n
    set py [pad_y nfet $w]
    wire metal3 0.7 [expr {-$hx - 0.2}] $y_vss [expr {$x_nend - 0.3}] $y_vss
    for {set s 0} {$s <= $nf} {incr s} {
        if {$s <= 4 || $s >= 14 || $s % 2 == 0} {
            via12 [strip_x $nf $l $s] $y_vss
        }
    }
    via12 [expr {-$hx}] $y_vss
    via12 $hx $y_vss
    foreach {f0 f1 s} {0 3 2 14 17 16} {
        wire metal1 0.23 [expr {[finger_x $nf $l $f0] - $gh}] [expr {$y_nb - $py}] \
            [expr {[finger_x $nf $l $f1] + $gh}] [expr {$y_nb - $py}]
        wire metal1 0.23 [strip_x $nf $l $s] [expr {$y_nb - $w / 2.0 + 0.1}] \
            [strip_x $nf $l $s] [expr {$y_nb - $py}]
    }
    set k -2
    foreach unit $nmos_columns {
        set s [expr {9 + 2 * $k}]
        set x [strip_x $nf $l $s]
        foreach f [list [expr {$s - 1}] $s] {
            set xf [finger_x $nf $l $f]
            wire metal1 0.3 $xf [expr {$y_nb + $py - 0.1}] $xf [expr {$row_y(NREF) + 0.16}]
            via1 $xf $row_y(NREF)
        }
        device nfet_01v8 [expr {$x + 0.645}] $y_nc w 4 l 1 nf 1 guard 0
        via1 $x $y_yjmp
        wire metal2 0.32 $x $y_yjmp $x $y_nc
        via1 $x $y_nc
        if {$unit ne "R"} {
            via2 $x $ytrack_y($unit)
            if {$k > 0} {
                wire metal3 0.4 [expr {-$x}] $ytrack_y($unit) $x $ytrack_y($unit)
            }
        }
        set xo [expr {$x + 1.29}]
        set ty $ntrack_y([dict get $nmos_output $unit])
        via1 $xo $y_nc
        wire metal2 0.32 $xo $y_nc $xo $ty
        via2 $xo $ty
        incr k
    }
    # cascode gate line VCN along the top contacts, up to the VCN row
    set x0 [strip_x $nf $l 5]
    set pc [expr {$y_nc + [pad_y nfet 4]}]
    wire metal1 0.23 [expr {$x0 + 0.165}] $pc [expr {$x_vcn1 + 0.15}] $pc
    wire metal1 0.3 $x_vcn1 [expr {$pc - 0.115}] $x_vcn1 [expr {$row_y(VCN) + 0.16}]
    via1 $x_vcn1 $row_y(VCN)

    # ---- NMOS replicas: VCN diode and VCP start-up ----
    # XMNB W = 1, L = 8: left strip VCN, right strip VSS
    set xb $x_mnb; set lb 8
    device nfet_01v8 $xb $y_vss w 1 l $lb nf 1 guard 1
    set sb [expr {($lb + 0.29) / 2.0}]
    set pyb [expr {$y_vss + [pad_y nfet 1]}]
    wire metal1 0.23 [expr {$xb - $lb / 2.0 + 0.02}] $pyb $x_vcn1 $pyb
    wire metal1 0.23 [expr {$xb - $sb}] [expr {$y_vss + 0.4}] [expr {$xb - $sb}] $pyb
    via12 [expr {$xb + $sb}] $y_vss
    # XMNS W = 1, L = 2 under XMNB: left strip VCP, right strip VSS, gate NB
    set xs $x_mnb; set ys $y_ms
    device nfet_01v8 $xs $ys w 1 l 2 nf 1 guard 1
    via12 [expr {$xs + 1.145}] [expr {$ys - 0.3}]
    wire metal3 0.4 [expr {$xs + 1.145}] [expr {$ys - 0.3}] [expr {$xs + 1.145}] $y_vss
    via1 [expr {$xs - 1.145}] [expr {$ys + 0.3}]
    wire metal2 0.3 [expr {$xs - 1.145}] [expr {$ys + 0.3}] $x_vcp [expr {$ys + 0.3}]
    via2 $x_vcp [expr {$ys + 0.3}]
    set pys [expr {$ys - [pad_y nfet 1]}]
    via1 [expr {$xs - 0.7}] $pys
    wire metal2 0.3 [expr {$xs - 0.7}] $pys [expr {$xs - 0.7}] $y_nbw
    wire metal2 0.3 [expr {$xs - 0.7}] $y_nbw $x_edge $y_nbw

    # ---- gate rows, tracks and side lines ----
    wire metal2 0.4 $x_id $row_y(ID) $pgate_end $row_y(ID)
    wire metal2 0.4 [expr {$x_mps + [strip_x 8 2 0] - 0.2}] $row_y(VCN) $x_vcn $row_y(VCN)
    wire metal2 0.4 [expr {-$pgate_end}] $row_y(VCP) $x_vcp $row_y(VCP)
    wire metal2 0.4 $x_nref $row_y(NREF) $ngate_end $row_y(NREF)
    wire metal3 0.4 $x_id $ptrack_y(ID) [expr {[pcol 12] + 1.49}] $ptrack_y(ID)
    wire metal3 0.4 $x_nref $ptrack_y(NREF) [expr {[pcol 8] + 1.49}] $ptrack_y(NREF)
    wire metal3 0.4 1.0 $ptrack_y(VCN) $x_vcn $ptrack_y(VCN)
    wire metal3 0.4 [expr {1.09 - [pcol 7]}] $ptrack_y(ISRC) [expr {[pcol 7] + 1.49}] $ptrack_y(ISRC)
    wire metal3 0.4 $x_nref $ntrack_y(NREF) [expr {[ncol 2] + 1.49}] $ntrack_y(NREF)
    wire metal3 0.4 1.0 $ntrack_y(VCP) $x_vcp $ntrack_y(VCP)
    wire metal3 0.4 [expr {1.09 - [ncol 1]}] $ntrack_y(ISNK) $x_isnk $ntrack_y(ISNK)
    wire metal3 0.4 $x_id $row_y(ID) $x_id $ptrack_y(ID)
    via2 $x_id $row_y(ID)
    wire metal3 0.4 $x_nref $ntrack_y(NREF) $x_nref $ptrack_y(NREF)
    via2 $x_nref $row_y(NREF)
    wire metal3 0.4 $x_vcn $row_y(VCN) $x_vcn $ptrack_y(VCN)
    via2 $x_vcn $row_y(VCN)
    wire metal3 0.4 $x_vcp $ntrack_y(VCP) $x_vcp $row_y(VCP)
    via2 $x_vcp $row_y(VCP)
    wire metal3 0.4 $x_isnk $ntrack_y(ISNK) $x_isnk $y_top

    # ---- ports ----
    port ID metal3 $x_id [expr {$ptrack_y(ID) - 0.6}]
    port ISRC metal3 0.0 $ptrack_y(ISRC)
    port ISNK metal3 $x_isnk [expr {$y_top - 0.2}]
    port NB metal2 [expr {$x_edge - 0.2}] $y_nbw
    port PB metal2 [expr {$x_edge - 0.2}] [expr {$y_vdd + [pad_y pfet 2]}]
    port VDD metal3 0.0 $y_vdd
    port VSS metal3 0.0 $y_vss
}

# ----------------------------------------------------------------------------
# goomho_steer
# ----------------------------------------------------------------------------
# One row of guard-ringed devices: the four PMOS driver halves, the PMOS
# switch pair, the NMOS switch pair, the four NMOS driver halves. Every
# strip rises on metal2 to a metal3 line above the row; every gate drops
# on metal2 to a metal3 line below it. The driver outputs, on both banks,
# are joined by metal2 at the right end.

# device: name, type, x, gate net(s), strip nets from the left
set steer_devices {
    MPDP pfet 0.0  {DP}      {VDD GP}
    MPBP pfet 2.2  {GP}      {VDD GPB}
    MPDN pfet 4.4  {DN}      {VDD GN}
    MPBN pfet 6.6  {GN}      {VDD GNB}
    MSWP pfet 10.0 {GP GPB}  {VGP ISRC VD}
    MSWN nfet 15.2 {GN GNB}  {VGN ISNK VD}
    MNDP nfet 18.6 {DP}      {VSS GP}
    MNBP nfet 20.8 {GP}      {VSS GPB}
    MNDN nfet 23.0 {DN}      {VSS GN}
    MNBN nfet 25.2 {GN}      {VSS GNB}
}
# VGP and VGN stand furthest from the gate lines, nearest the integrator
array set steer_top {VDD 2.2 VSS 2.9 GP 3.6 GPB 4.3 GN 5.0 GNB 5.7 VD 6.4 ISRC 7.1 ISNK 7.8 VGP 8.5 VGN 9.2}
array set steer_bottom {DP -2.8 DN -3.5 GP -4.2 GPB -4.9 GN -5.6 GNB -6.3}
set steer_x0 -2.0
set steer_x1 29.5

proc draw_steer {} {
    global steer_devices steer_top steer_bottom steer_x0 steer_x1
    block goomho_steer
    foreach {name type x gates strips} $steer_devices {
        set rail [expr {$type eq "pfet" ? "VDD" : "VSS"}]
        if {[llength $gates] == 1} {
            # driver half: W = 0.84 (PMOS) or 0.42 (NMOS), L = 0.15
            set w [expr {$type eq "pfet" ? 0.84 : 0.42}]
            device ${type}_01v8 $x 0 w $w l 0.15 nf 1 guard 1 viagl 100
            set sx [list [expr {$x - 0.22}] [expr {$x + 0.22}]]
            set gx [list $x]
            set py [expr {$type eq "pfet" ? 0.74 : 0.485}]
            set rx [expr {$x - 0.79}]
            # the unused top gate contact, grown to metal1's minimum area
            rect metal1 [expr {$x - 0.145}] [expr {$py - 0.115}] [expr {$x + 0.145}] [expr {$py + 0.26}]
        } else {
            # switch pair: W = 0.42, L = 1, sharing the current source strip;
            # the NMOS pair is lvt, so it stays in triode at a low supply
            set flavour [expr {$type eq "nfet" ? "01v8_lvt" : "01v8"}]
            device ${type}_$flavour $x 0 w 0.42 l 1 nf 2 guard 1 viagl 100
            set sx [list [expr {$x - 1.29}] $x [expr {$x + 1.29}]]
            set gx [list [expr {$x - 0.645}] [expr {$x + 0.645}]]
            set py [pad_y $type 0.42]
            set rx [expr {$x - [ring_x 2 1]}]
        }
        foreach xs $sx net $strips {
            via1v $xs 0
            wire metal2 0.26 $xs 0 $xs $steer_top($net)
            via2v $xs $steer_top($net)
        }
        foreach xg $gx net $gates {
            wire metal1 0.26 $xg [expr {-$py}] $xg -2.0
            via1v $xg -2.0
            wire metal2 0.26 $xg -2.0 $xg $steer_bottom($net)
            via2v $xg $steer_bottom($net)
        }
        # guard ring to its rail
        via1v $rx 0
        wire metal2 0.26 $rx 0 $rx $steer_top($rail)
        via2v $rx $steer_top($rail)
    }
    rect nwell -1.1 -1.52 12.15 1.52
    foreach net [array names steer_top] {
        wire metal3 0.4 $steer_x0 $steer_top($net) $steer_x1 $steer_top($net)
    }
    foreach net [array names steer_bottom] {
        wire metal3 0.4 $steer_x0 $steer_bottom($net) $steer_x1 $steer_bottom($net)
    }
    # driver outputs: top bank to bottom bank
    set x 27.0
    foreach net {GP GPB GN GNB} {
        wire metal2 0.3 $x $steer_top($net) $x $steer_bottom($net)
        via2 $x $steer_top($net)
        via2 $x $steer_bottom($net)
        set x [expr {$x + 0.7}]
    }
    foreach net {VDD VSS VGP VGN VD ISRC ISNK} {
        port $net metal3 [expr {$steer_x0 + 0.2}] $steer_top($net)
    }
    foreach net {DP DN} {
        port $net metal3 [expr {$steer_x0 + 0.2}] $steer_bottom($net)
    }
}

# ----------------------------------------------------------------------------
# goomho_integrator
# ----------------------------------------------------------------------------
# Bottom to top: a bank of metal3 lines, one a net; the OTA row (tail and
# sink fingers, input pair, mirror load, second stage); the capacitor row
# (bypass, the two Cf units, the compensation capacitor). The divider and
# the nulling resistor stand at the right, their taps at the bottom. The
# Cf units' VG plates are metal4 over their own VCF plates, and drop to
# the VG line at the far side from the steering switches.

array set bank_y {TAIL -2.5 VINT -3.2 D1 -3.9 X -4.6 VG -5.3 VCM -6.0 VDD -7.4 VSS -8.1}
# tail (9) and sink (18) fingers: W = 1, L = 2, one row at x = -45
set tail_x -45.0
# capacitor row: centre line and each capacitor's centre
set cap_y 30.5
array set cap_x {CB -67.0 CF1 -41.5 CF2 -16.2 CC 5.5}
# divider: 64 segments of L = 40 in series, 8 x 320 um; nulling resistor
set div_x 48.0
set rz_x 17.5

proc draw_integrator {} {
    global bank_y tail_x cap_y cap_x div_x rz_x
    block goomho_integrator

    # ---- tail and sink row ----
    set nf 27; set l 2; set w 1
    device nfet_01v8 $tail_x 0 w $w l $l nf $nf guard 1 viagr 100
    set hx [ring_x $nf $l]
    wire metal3 0.4 [expr {$tail_x - $hx}] 0.25 -10.86 0.25
    via12 [expr {$tail_x + $hx}] 0.25
    for {set s 0} {$s <= $nf} {incr s} {
        set x [expr {$tail_x + [strip_x $nf $l $s]}]
        if {$s % 2} {
            via12 $x 0.25
        } else {
            set net [expr {$s <= 8 ? "TAIL" : "VINT"}]
            via1 $x -0.25
            wire metal2 0.32 $x -0.25 $x $bank_y($net)
            via2 $x $bank_y($net)
        }
    }
    # VSS bus down to the VSS line at the second strip
    set x [expr {$tail_x + [strip_x $nf $l 1]}]
    wire metal2 0.37 $x 0.25 $x $bank_y(VSS)
    via2 $x $bank_y(VSS)
    # gates NB along the top contacts, out to the left
    set py [pad_y nfet $w]
    wire metal1 0.23 -77.5 $py [expr {$tail_x + [finger_x $nf $l 26] + 0.98}] $py
    wire metal1 0.3 -77.5 $py -77.5 -6.7
    via12 -77.5 -6.7
    pad3 -77.5 -6.7

    # ---- input pair: D1 | TAIL | X, gates VG and VCM ----
    set xp -9.0
    device nfet_01v8 $xp 7.5 w 16 l 1 nf 2 guard 1 viagl 100
    via12 [expr {$xp - [ring_x 2 1]}] 0.25
    foreach dx {-1.29 0 1.29} net {D1 TAIL X} {
        set x [expr {$xp + $dx}]
        via1 $x 0.0
        wire metal2 0.32 $x 0.0 $x $bank_y($net)
        via2 $x $bank_y($net)
    }
    foreach dx {-0.645 0.645} net {VG VCM} {
        set x [expr {$xp + $dx}]
        wire metal1 0.26 $x -0.775 $x -1.7
        via1 $x -1.7
        wire metal2 0.32 $x -1.7 $x $bank_y($net)
        via2 $x $bank_y($net)
    }

    # ---- mirror load: D1 | VDD | X, both gates D1 ----
    set xl -3.0; set yl 0.545
    device pfet_01v8 $xl $yl w 2 l 1 nf 2 guard 1 viagl 100
    set py [expr {$yl + [pad_y pfet 2]}]
    rect metal1 [expr {$xl - 1.405}] [expr {$py - 0.465}] [expr {$xl - 1.125}] [expr {$py + 0.115}]
    rect metal1 [expr {$xl - 1.405}] [expr {$py - 0.115}] [expr {$xl + 1.125}] [expr {$py + 0.115}]
    foreach dx {-1.29 0 1.29} net {D1 VDD X} {
        set x [expr {$xl + $dx}]
        via1 $x 0.3
        wire metal2 0.32 $x 0.3 $x $bank_y($net)
        via2 $x $bank_y($net)
    }
    set x [expr {$xl - [ring_x 2 1]}]
    via1 $x 0.3
    wire metal2 0.32 $x 0.3 $x $bank_y(VDD)
    via2 $x $bank_y(VDD)

    # ---- second stage driver: VINT | VDD, gate X ----
    set xm 1.5; set ym 3.545
    device pfet_01v8 $xm $ym w 8 l 1 nf 1 guard 1 viagr 100
    foreach dx {-0.645 0.645} net {VINT VDD} {
        set x [expr {$xm + $dx}]
        via1 $x 0.3
        wire metal2 0.32 $x 0.3 $x $bank_y($net)
        via2 $x $bank_y($net)
    }
    wire metal1 0.26 $xm -0.775 $xm -1.7
    via1 $xm -1.7
    wire metal2 0.32 $xm -1.7 $xm $bank_y(X)
    via2 $xm $bank_y(X)
    set x [expr {$xm + [ring_x 1 1]}]
    via1 $x 0.3
    wire metal2 0.32 $x 0.3 $x $bank_y(VDD)
    via2 $x $bank_y(VDD)
    rect nwell -5.2 -1.6 3.0 8.7

    # ---- capacitors ----
    # Each top plate is contacted by a metal4 strip of 15% of its width:
    # Magic counts metal4 over metal3 inside a MIM as wiring capacitance
    # (84 aF/um2), though the top plate shields it; a full metal4 plate
    # added 92 fF (4.6%) to Cf in the extracted core.
    foreach name {CB CF1 CF2} {
        device cap_mim_m3_1 $cap_x($name) $cap_y w 22.2 l 22.2 ccov 15
    }
    device cap_mim_m3_1 $cap_x(CC) $cap_y w 14.85 l 14.85 ccov 15
    # VG plates down to the VG line
    foreach name {CF1 CF2} {
        set x [expr {$cap_x($name) - 0.5}]
        wire metal4 0.6 $x [expr {$cap_y - 10.5}] $x $bank_y(VG)
        via3 $x $bank_y(VG)
    }
    # the two VCF plates joined through their metal4 strips, over the top
    set x1 [expr {$cap_x(CF1) + 11.77}]
    set x2 [expr {$cap_x(CF2) + 11.77}]
    set yt [expr {$cap_y + 12.2}]
    wire metal4 0.48 $x1 [expr {$cap_y + 10.0}] $x1 $yt
    wire metal4 0.48 $x1 $yt $x2 $yt
    wire metal4 0.48 $x2 [expr {$cap_y + 10.0}] $x2 $yt
    # bypass: VCM plate down to the VCM line, VSS plate's strip to the VSS bus
    set x $cap_x(CB)
    wire metal4 0.6 $x [expr {$cap_y - 10.5}] $x $bank_y(VCM)
    via3 $x $bank_y(VCM)
    set x [expr {$cap_x(CB) + 11.77}]
    wire metal4 0.48 $x [expr {$cap_y - 10.5}] $x 0.25
    via3 $x 0.25
    # compensation: VINT plate, through its metal4 strip, down to VINT
    set xc [expr {$cap_x(CC) + 8.095}]
    wire metal4 0.48 $xc [expr {$cap_y - 7.0}] $xc $bank_y(VINT)
    via3 $xc $bank_y(VINT)
    # NZ plate over the top to the nulling resistor
    wire metal4 0.6 $cap_x(CC) [expr {$cap_y + 6.5}] $cap_x(CC) [expr {$cap_y + 8.5}]
    wire metal4 0.6 $cap_x(CC) [expr {$cap_y + 8.5}] $rz_x [expr {$cap_y + 8.5}]

    # ---- nulling resistor: X at the bottom, NZ at the top ----
    set yr [expr {$bank_y(VSS) + 24.145}]
    device res_high_po_0p35 $rz_x $yr l 43 guard 1 viagb 100
    via1 $rz_x -5.5
    wire metal2 0.32 $rz_x -5.5 $rz_x $bank_y(X)
    via2 $rz_x $bank_y(X)
    via12 $rz_x [expr {$cap_y + 8.5}]
    via3 $rz_x [expr {$cap_y + 8.5}]
    pad3 $rz_x [expr {$cap_y + 8.5}]
    via12 $rz_x $bank_y(VSS)

    # ---- divider: VH, VCM and VL at the bottom ----
    set nx 64
    set yd [expr {$bank_y(VSS) + 22.645}]
    device res_high_po_0p35 $div_x $yd l 40 nx $nx guard 1 viagb 100
    set ytop [expr {$yd + 21.0}]
    set ybot [expr {$yd - 21.0}]
    for {set i 0} {$i < $nx - 1} {incr i} {
        set x0 [expr {$div_x + ($i - 31.5) * 0.83}]
        set yj [expr {$i % 2 ? $ybot : $ytop}]
        wire metal1 0.32 $x0 $yj [expr {$x0 + 0.83}] $yj
    }
    via1 $div_x $ybot
    wire metal2 0.32 $div_x $ybot $div_x $bank_y(VCM)
    via2 $div_x $bank_y(VCM)
    set xh [expr {$div_x - 31.5 * 0.83}]
    set xv [expr {$div_x + 31.5 * 0.83}]
    via12 $xh -7.0
    pad3 $xh -7.0
    via12 $xv -7.0
    pad3 $xv -7.0
    via12 [expr {$div_x - 26.0}] $bank_y(VSS)

    # ---- bank lines ----
    foreach {net x0 x1} [list TAIL -75.915 -9.0  VINT -53.015 $xc  D1 -10.29 -4.29 \
                             X -7.71 $rz_x  VG -42.0 -9.645  VCM -67.0 $div_x \
                             VDD -4.86 2.715  VSS -73.625 [expr {$div_x - 26.0}]] {
        wire metal3 0.4 $x0 $bank_y($net) $x1 $bank_y($net)
    }

    # ---- ports ----
    port VG metal3 -20.0 $bank_y(VG)
    port VINT metal3 5.0 $bank_y(VINT)
    port VCF metal4 [expr {$cap_x(CF2) - 10.0}] [expr {$cap_y + 12.2}]
    port VH metal3 $xh -7.0
    port VL metal3 $xv -7.0
    port NB metal3 -77.5 -6.7
    port VDD metal3 0.0 $bank_y(VDD)
    port VSS metal3 0.0 $bank_y(VSS)
}

# ----------------------------------------------------------------------------
# goomho_core
# ----------------------------------------------------------------------------
# The mirror at the bottom, the steer above it, the integrator on top, so
# the Cf plates lie furthest from the switch gates. Metal4 straps carry
# VDD, VSS, ISRC, VG and VINT between the blocks.

set steer_at {0.0 32.5}
set integ_at {0.0 52.5}

proc draw_core {} {
    global steer_at integ_at steer_top steer_bottom bank_y cap_x cap_y
    global y_vdd y_vss y_nbw y_top ptrack_y x_id x_isnk x_edge
    block goomho_core
    box values 0 0 0 0
    getcell goomho_mirror child 0 0 parent 0 0
    lassign $steer_at sx sy
    lassign $integ_at ix iy
    box values 0 0 0 0
    getcell goomho_steer child 0 0 parent [g $sx] [g $sy]
    box values 0 0 0 0
    getcell goomho_integrator child 0 0 parent [g $ix] [g $iy]
    select clear
    foreach net [array names steer_top] {
        set st($net) [expr {$sy + $steer_top($net)}]
    }
    foreach net [array names steer_bottom] {
        set sb($net) [expr {$sy + $steer_bottom($net)}]
    }
    foreach net [array names bank_y] {
        set ib($net) [expr {$iy + $bank_y($net)}]
    }

    # ISRC: mirror track up to the steer
    wire metal4 0.6 20.0 $ptrack_y(ISRC) 20.0 $st(ISRC)
    via3 20.0 $ptrack_y(ISRC)
    via3 20.0 $st(ISRC)
    # ISNK: mirror side line up and over to the steer
    wire metal3 0.4 $x_isnk $y_top $x_isnk $st(ISNK)
    wire metal3 0.4 [expr {$sx + 29.5}] $st(ISNK) $x_isnk $st(ISNK)
    # VG: both switch outputs, out to the left and up to the VG line
    set xg -10.5
    foreach net {VGP VGN} {
        wire metal3 0.4 $xg $st($net) [expr {$sx - 2.0}] $st($net)
        via3 $xg $st($net)
    }
    wire metal4 0.6 $xg $st(VGP) $xg $ib(VG)
    via3 $xg $ib(VG)
    # VINT: dump switches up to the VINT line; the Cf bottom plates down to it
    wire metal4 0.6 8.0 $st(VD) 8.0 $ib(VINT)
    via3 8.0 $st(VD)
    via3 8.0 $ib(VINT)
    set x [expr {$ix + $cap_x(CF2) + 11.77}]
    wire metal4 0.48 $x [expr {$iy + $cap_y - 10.5}] $x $ib(VINT)
    via3 $x $ib(VINT)
    # VDD and VSS straps through all three blocks
    wire metal4 0.6 0.0 $y_vdd 0.0 $ib(VDD)
    foreach y [list $y_vdd $st(VDD) $ib(VDD)] {via3 0.0 $y}
    wire metal4 0.6 -1.5 $y_vss -1.5 $ib(VSS)
    foreach y [list $y_vss $st(VSS) $ib(VSS)] {via3 -1.5 $y}
    # NB: mirror start-up gate round the right side to the integrator
    set yn [expr {$iy - 9.0}]
    set xn [expr {$x_edge + 1.5}]
    via2 $xn $y_nbw
    wire metal2 0.3 $x_edge $y_nbw $xn $y_nbw
    wire metal3 0.4 $xn $y_nbw $xn $yn
    wire metal3 0.4 $xn $yn -77.5 $yn
    wire metal3 0.4 -77.5 $yn -77.5 [expr {$iy - 6.7}]

    # ports, on metal of the top cell
    foreach {name layer x y} [list \
            ID   metal3 $x_id [expr {$ptrack_y(ID) - 0.1}] \
            VG   metal3 [expr {$ix - 20.0}] $ib(VG) \
            VINT metal3 [expr {$ix + 5.0}] $ib(VINT) \
            VH   metal3 [expr {$ix + 21.855}] [expr {$iy - 7.0}] \
            VL   metal3 [expr {$ix + 74.145}] [expr {$iy - 7.0}] \
            DP   metal3 [expr {$sx - 1.8}] $sb(DP) \
            DN   metal3 [expr {$sx - 1.8}] $sb(DN) \
            NB   metal3 -77.5 $yn \
            PB   metal2 [expr {$x_edge - 0.2}] [expr {$y_vdd + [pad_y pfet 2]}] \
            VDD  metal4 0.0 10.0 \
            VSS  metal4 -1.5 10.0] {
        rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        port $name $layer $x $y
    }
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
draw_mirror
draw_steer
draw_integrator
draw_core
# the GDS is written before any DRC: Magic's DRC style changes what
# 'gds write' would generate (it dropped the resistor implant here)
load goomho_core
gds write $out/goomho_core.gds
quit -noprompt
