# ==============================================================================
# column.tcl  Magic layout of the 16-cell read and write column
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes (um), as in the cell netlists
# ------------------------------------------------------------------------------
set pu_w     0.42
set pu_l     0.3
set pd_w     0.75
set pd_l     0.15
set pg_w     0.5
set pg_l     0.15
set rd_w     0.42
set rd_l     0.15
set ra_w     0.42
set ra_l     0.15

set pre_w    1.0
set sp_w     2.0
set sn_w     0.42
set keep_w   0.42
set keep_l   4.0
set inv_w    0.42
set nor_p_w  1.0
set nor_n_w  0.42
set dn_w     2.0
set up_w     1.0
set min_l    0.15

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
set line_w   0.23
set foot_w   0.40
set rail_w   0.34
set line_gap 0.25
set bl_w     0.14
set rows     16

set x_read   0.85
set x_left   [expr {$x_read + max(1.3, 1.15 + ($pu_l + $ra_l) / 2.0)}]
set x_right  [expr {$x_left + 1.1 + max(0.0, max($pd_l, $pu_l) - 0.15)}]

set x_wbl    0.2
set x_vss    1.3
set x_vdd    2.7
set x_wblb   [expr {$x_right + $pg_l / 2.0 + 0.145}]
set nw_right [expr {$x_right + $pu_l / 2.0 + 0.47}]
set width    [format %.2f [expr {ceil(max(3.8, $x_wblb + 0.33, $nw_right - 0.145) / 0.01) * 0.01}]]

set col_a    0.65
set col_b    1.9
set col_c    3.05
set x_d      0.75
set x_wren   1.75
set x_sel    2.2
set x_selb   3.08

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------
proc on_grid {value} { return [format %.3f [expr {round($value / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    set xa [on_grid [expr {min($x1, $x2)}]]
    set xb [on_grid [expr {max($x1, $x2)}]]
    set ya [on_grid [expr {min($y1, $y2)}]]
    set yb [on_grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc li_v {x y1 y2} { rect locali [expr {$x - 0.085}] [expr {min($y1, $y2) - 0.085}] [expr {$x + 0.085}] [expr {max($y1, $y2) + 0.085}] }
proc li_h {y x1 x2} { rect locali [expr {min($x1, $x2) - 0.085}] [expr {$y - 0.085}] [expr {max($x1, $x2) + 0.085}] [expr {$y + 0.085}] }
proc poly_v {x y1 y2 {w 0.15}} { rect poly [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }
proc poly_h {y x1 x2} { rect poly [expr {min($x1, $x2) - 0.075}] [expr {$y - 0.075}] [expr {max($x1, $x2) + 0.075}] [expr {$y + 0.075}] }
proc m1_h {y x1 x2 w} { rect metal1 $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc m2_v {x y1 y2 w} { rect metal2 [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }

# poly contact, li pad vertical (v) or horizontal (h)
proc poly_contact {x y {dir v}} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    if {$dir eq "v"} {
        rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    } else {
        rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    }
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc mcon_at {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    rect mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1_at {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# tap under a rail, long side along the rail (h) or across it (v)
proc tap {kind x y {dir h}} {
    if {$kind eq "p"} { set diff psubdiff; set cont psubdiffcont } else { set diff nsubdiff; set cont nsubdiffcont }
    if {$dir eq "h"} { set hx 0.205; set hy 0.145 } else { set hx 0.145; set hy 0.205 }
    rect $diff  [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.17}]  [expr {$x + 0.085}] [expr {$y + 0.17}]
    rect $cont  [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    mcon_at $x $y
}

# contact column offset from the gate centre
proc contact_offset {l} { return [expr {$l / 2.0 + 0.145}] }

# one generator cell for each type and size, placed by its centre
set devices [dict create]
proc device {type w l x y {orient 0}} {
    global devices
    set key $type/$w/$l
    if {![dict exists $devices $key]} {
        dict set devices $key [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
            w $w l $l guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0]
    }
    if {$orient == 0} {
        getcell [dict get $devices $key] child 0 0 parent [on_grid $x]um [on_grid $y]um
    } else {
        getcell [dict get $devices $key] $orient child 0 0 parent [on_grid $x]um [on_grid $y]um
    }
}

# PMOS over NMOS at x, sources tapped to the row rails, drains joined in li1
proc inverter_pair {row x y_p y_n w_p w_n} {
    global min_l
    device pfet $w_p $min_l $x $y_p
    device nfet $w_n $min_l $x $y_n
    set x_source [expr {$x - [contact_offset $min_l]}]
    set x_drain [expr {$x + [contact_offset $min_l]}]
    tap n $x_source [dict get $row vdd]
    li_v $x_source $y_p [dict get $row vdd]
    tap p $x_source [dict get $row vss]
    li_v $x_source $y_n [dict get $row vss]
    li_v $x_drain $y_p $y_n
    return $x_drain
}

# ------------------------------------------------------------------------------
# Work folder
# ------------------------------------------------------------------------------
file mkdir build/layout
cd build/layout
foreach stale [glob -nocomplain *.mag column.gds] { file delete $stale }

# ------------------------------------------------------------------------------
# Bit cell
# ------------------------------------------------------------------------------
load column_cell
snap internal

# rows of the cell, bottom up
set y_pd     [expr {0.62 + $pd_w / 2.0}]
set top_pd   [expr {0.62 + $pd_w}]
set y_q      [expr {$top_pd + 0.30}]
set y_qb     [expr {$y_q + 0.54}]
set y_pu     [expr {$y_qb + 0.32 + $pu_w / 2.0}]
set top_pu   [expr {$y_pu + $pu_w / 2.0}]
set y_ra     [expr {$y_qb + 0.415 + $ra_w / 2.0}]
set top_ra   [expr {$y_ra + $ra_w / 2.0}]
set y_rwl    [expr {$top_ra + 0.355}]
set y_vdd    [expr {max($top_pu + 0.475, $y_rwl + $line_w / 2.0 + $line_gap + $rail_w / 2.0)}]
set nw_top   [expr {$y_vdd + 0.205 + 0.18}]
set y_pg     [expr {$nw_top + 0.34 + $pg_w / 2.0}]
set top_pg   [expr {$y_pg + $pg_w / 2.0}]
set y_wwl    [expr {$top_pg + 0.355}]
set height   [on_grid [expr {$y_wwl + $line_w / 2.0 + $line_gap}]]

# devices, storage pair mirrored about the cell centre
device pfet $pu_w $pu_l $x_left  $y_pu
device pfet $pu_w $pu_l $x_right $y_pu
device nfet $pd_w $pd_l $x_left  $y_pd
device nfet $pd_w $pd_l $x_right $y_pd
device nfet $pg_w $pg_l $x_left  $y_pg
device nfet $pg_w $pg_l $x_right $y_pg
device nfet $rd_w $rd_l $x_read  $y_pd
device nfet $ra_w $ra_l $x_read  $y_ra

rect nwell [expr {$x_left - [contact_offset $pu_l] - 0.325}] [expr {$y_pu - $pu_w / 2.0 - 0.31}] $nw_right $nw_top

# rails and taps
m1_h [expr {$rail_w / 2.0}] 0 $width $rail_w
m1_h $y_vdd 0 $width $rail_w
foreach {x sign} [list $x_left -1 $x_right 1] {
    set x_src [expr {$x + $sign * [contact_offset $pd_l]}]
    tap p $x_src [expr {$rail_w / 2.0}]
    li_v $x_src [expr {$rail_w / 2.0}] $y_pd
    set x_src [expr {$x + $sign * [contact_offset $pu_l]}]
    tap n $x_src $y_vdd v
    li_v $x_src $y_pu $y_vdd
}

# cross-coupled gates
set pad_off [expr {max($pd_l, $pu_l) / 2.0 + 0.375}]
foreach x [list $x_left $x_right] {
    poly_v $x [expr {$y_pd + $pd_w / 2.0 + 0.13}] [expr {$y_pu - $pu_w / 2.0 - 0.13}] [expr {max($pd_l, $pu_l)}]
}
set x_qpad  [expr {$x_left + $pad_off}]
set x_qbpad [expr {$x_right - $pad_off}]
poly_contact $x_qpad  $y_q  h
poly_contact $x_qbpad $y_qb h
poly_h $y_q  $x_qpad $x_right
poly_h $y_qb $x_read $x_qbpad

# storage nodes
set x_q  [expr {$x_left + [contact_offset $pd_l]}]
set x_qb [expr {$x_right - [contact_offset $pd_l]}]
li_v $x_q  $y_pd $y_pg
li_v $x_qb $y_pd $y_pg
foreach {y w l} [list $y_pu $pu_w $pu_l $y_pg $pg_w $pg_l] {
    set half [expr {$w / 2.0 + 0.02}]
    rect locali [expr {$x_q - 0.085}] [expr {$y - $half}] [expr {$x_left + [contact_offset $l] + 0.085}] [expr {$y + $half}]
    rect locali [expr {$x_right - [contact_offset $l] - 0.085}] [expr {$y - $half}] [expr {$x_qb + 0.085}] [expr {$y + $half}]
}
li_h $y_q  $x_q  $x_qpad
li_h $y_qb $x_qb $x_qbpad

# write port
foreach x [list $x_left $x_right] {
    poly_v $x [expr {$top_pg + 0.13}] $y_wwl
    poly_contact $x $y_wwl
    mcon_at $x $y_wwl
}
m1_h $y_wwl 0 $width $line_w
set x_wbl_c  [expr {$x_left - [contact_offset $pg_l]}]
mcon_at $x_wbl_c $y_pg
m1_h $y_pg [expr {$x_wbl - 0.13}] [expr {$x_wbl_c + 0.145}] 0.32
via1_at $x_wbl $y_pg
mcon_at $x_wblb $y_pg
via1_at $x_wblb $y_pg

# read port
set x_rbl  [expr {$x_read - [contact_offset $ra_l]}]
set x_rmid [expr {$x_read + [contact_offset $rd_l]}]
poly_v $x_read [expr {$y_pd + $rd_w / 2.0 + 0.13}] $y_qb
li_v $x_rmid $y_pd $y_ra
li_h $y_ra $x_rmid [expr {$x_read + [contact_offset $ra_l]}]
mcon_at [expr {$x_read - [contact_offset $rd_l]}] $y_pd
m1_h $y_pd 0 $width $foot_w
mcon_at $x_rbl $y_ra
via1_at $x_rbl $y_ra
poly_v $x_read [expr {$top_ra + 0.13}] $y_rwl
poly_contact $x_read $y_rwl
mcon_at $x_read $y_rwl
m1_h $y_rwl 0 $width $line_w

# bitlines and straps
via1_at $x_vss [expr {$rail_w / 2.0}]
via1_at $x_vdd $y_vdd
foreach x [list $x_wbl $x_rbl $x_vss $x_vdd $x_wblb] {
    m2_v $x 0 $height $bl_w
}

# ------------------------------------------------------------------------------
# Replica cell
# ------------------------------------------------------------------------------
load column_replica
snap internal

set rep_w    [expr {max($ra_w, $pg_w)}]
set y_rep    [expr {0.62 + $rep_w / 2.0}]
set y_stub   [expr {0.62 + $rep_w + 0.29}]
set y_repl   [expr {$y_stub + 0.42}]
set rep_height [on_grid [expr {ceil(($y_repl + 0.27) / 0.01) * 0.01}]]

m1_h [expr {$rail_w / 2.0}] 0 $width $rail_w
foreach {x w l} [list $x_read $ra_w $ra_l $x_left $pg_w $pg_l $x_right $pg_w $pg_l] {
    device nfet $w $l $x $y_rep
    set x_src [expr {$x - [contact_offset $l]}]
    set x_drn [expr {$x + [contact_offset $l]}]
    tap p $x_src [expr {$rail_w / 2.0}]
    li_v $x_src [expr {$rail_w / 2.0}] $y_rep
    li_v $x_drn $y_rep $y_stub
    poly_v $x [expr {$y_rep + $w / 2.0 + 0.13}] $y_repl
    poly_contact $x $y_repl
    mcon_at $x $y_repl
}
li_h $y_stub [expr {$x_read + [contact_offset $ra_l]}] [expr {$x_right + [contact_offset $pg_l]}]
m1_h $y_repl 0 $width $line_w
via1_at $x_vss [expr {$rail_w / 2.0}]
foreach x [list $x_wbl $x_rbl $x_vss $x_vdd $x_wblb] {
    m2_v $x 0 $rep_height $bl_w
}

# ------------------------------------------------------------------------------
# Column: array and replica row
# ------------------------------------------------------------------------------
load column
snap internal

for {set row 0} {$row < $rows} {incr row} {
    getcell column_cell child 0 0 parent 0um [on_grid [expr {$row * $height}]]um
}
set y_replica [expr {$rows * $height}]
getcell column_replica child 0 0 parent 0um [on_grid $y_replica]um

# ------------------------------------------------------------------------------
# Precharge, sense and keeper
# ------------------------------------------------------------------------------
set y_vdd1   -0.57
set y_pre    [expr {-0.99 - $pre_w / 2.0}]
set y_sp     [expr {-0.99 - $sp_w / 2.0}]
set bot_sp   [expr {-0.99 - $sp_w}]
set y_keep   [expr {-0.99 - [contact_offset $keep_l] - 0.145}]
set bot_keep [expr {-0.99 - 2 * ([contact_offset $keep_l] + 0.145)}]
set x_keep   3.28
set x_sense  2.05
set y_pre_b  [expr {$y_pre - $pre_w / 2.0 - 0.355}]
set y_sn_pad [expr {$bot_sp - 0.5}]
set top_sn   [expr {$y_sn_pad - 0.40}]
set y_sn     [expr {$top_sn - $sn_w / 2.0}]
set y_vss1   [expr {$top_sn - $sn_w - 0.415}]

device pfet $pre_w  $min_l  $x_read  $y_pre
device pfet $sp_w   $min_l  $x_sense $y_sp
device nfet $sn_w   $min_l  $x_sense $y_sn
device pfet $keep_w $keep_l $x_keep  $y_keep 90

rect nwell 0 [expr {$bot_sp - 0.31}] $width [expr {$y_vdd1 + 0.325}]
rect nwell [expr {$x_keep - $keep_w / 2.0 - 0.31}] [expr {$bot_keep - 0.18}] $width [expr {$y_vdd1 + 0.325}]

# supply rails
m1_h $y_vdd1 0 $width $rail_w
m1_h $y_vss1 0 $width $rail_w
via1_at $x_vdd $y_vdd1
via1_at $x_vss $y_vss1
foreach x [list [expr {$x_read + [contact_offset $min_l]}] [expr {$x_sense - [contact_offset $min_l]}]] {
    tap n $x $y_vdd1
}
li_v [expr {$x_read + [contact_offset $min_l]}] $y_pre $y_vdd1
li_v [expr {$x_sense - [contact_offset $min_l]}] $y_sp $y_vdd1
tap p [expr {$x_sense - [contact_offset $min_l]}] $y_vss1
li_v [expr {$x_sense - [contact_offset $min_l]}] $y_sn $y_vss1

# read bitline
set y_rbl_bus -1.15
set y_keep_top [expr {-0.99 - 0.145}]
set y_keep_bot [expr {$bot_keep + 0.145}]
mcon_at $x_rbl $y_rbl_bus
via1_at $x_rbl $y_rbl_bus
mcon_at $x_keep $y_keep_top
m1_h $y_rbl_bus $x_rbl [expr {$x_keep + 0.145}] 0.29
set x_sense_pad [expr {$x_sense - 0.24}]
poly_v $x_sense [expr {$bot_sp - 0.13}] [expr {$top_sn + 0.13}]
poly_h $y_sn_pad $x_sense_pad $x_sense
poly_contact $x_sense_pad $y_sn_pad
mcon_at $x_sense_pad $y_sn_pad
m1_h $y_sn_pad [expr {$x_rbl - 0.13}] [expr {$x_sense_pad + 0.145}] 0.32
via1_at $x_rbl $y_sn_pad
m2_v $x_rbl $y_sn_pad 0 $bl_w

# precharge gate
poly_v $x_read [expr {$y_pre - $pre_w / 2.0 - 0.13}] $y_pre_b
poly_contact $x_read $y_pre_b
mcon_at $x_read $y_pre_b
m1_h $y_pre_b 0 $width $line_w

# sense output and keeper gate
set x_so [expr {$x_sense + [contact_offset $min_l]}]
li_v $x_so $y_sp $y_sn
set x_keep_pad [expr {$x_keep - 0.535}]
set y_keep_pad $y_sp
rect poly [expr {$x_keep_pad - 0.165}] [expr {$y_keep_pad - 0.165}] [expr {$x_keep - 0.3}] [expr {$y_keep_pad + 0.165}]
poly_contact $x_keep_pad $y_keep_pad
li_h $y_keep_pad $x_so $x_keep_pad
set y_so [expr {$y_pre_b - 0.5}]
mcon_at $x_so $y_so

# keeper source on the VDD rail of the row below
mcon_at $x_keep $y_keep_bot

# ------------------------------------------------------------------------------
# Write driver rows
# ------------------------------------------------------------------------------
# Each row has VDD on top, p devices, a channel of three tracks and n devices
# over VSS. Returns the row's key heights.
proc row_frame {y_top p_width n_width} {
    set vdd      [expr {$y_top - 0.17}]
    set p_top    [expr {$y_top - 0.6}]
    set p_bottom [expr {$p_top - $p_width}]
    set track1   [expr {$p_bottom - 0.36}]
    set track2   [expr {$track1 - 0.47}]
    set track3   [expr {$track2 - 0.47}]
    set n_top    [expr {$track3 - 0.36}]
    set n_bottom [expr {$n_top - $n_width}]
    set vss      [expr {$n_bottom - 0.415}]
    return [dict create vdd $vdd p_top $p_top p_bottom $p_bottom track1 $track1 track2 $track2 \
                track3 $track3 n_top $n_top n_bottom $n_bottom vss $vss bottom [expr {$vss - 0.17}]]
}

proc row_rails {r} {
    global width rail_w x_vdd x_vss
    m1_h [dict get $r vdd] 0 $width $rail_w
    m1_h [dict get $r vss] 0 $width $rail_w
    via1_at $x_vdd [dict get $r vdd]
    via1_at $x_vss [dict get $r vss]
    rect nwell 0 [expr {[dict get $r p_bottom] - 0.31}] $width [expr {[dict get $r vdd] + 0.325}]
}

# NOR of WREN_B and a data phase: series p pair at b and c, parallel n pair
proc nor_row {r} {
    global col_b col_c nor_p_w nor_n_w min_l
    set y_p [expr {[dict get $r p_top] - $nor_p_w / 2.0}]
    set y_n [expr {[dict get $r n_top] - $nor_n_w / 2.0}]
    set track1 [dict get $r track1]
    foreach x [list $col_b $col_c] {
        device pfet $nor_p_w $min_l $x $y_p
        device nfet $nor_n_w $min_l $x $y_n
        poly_v $x [expr {$y_p - $nor_p_w / 2.0 - 0.13}] [expr {$y_n + $nor_n_w / 2.0 + 0.13}]
    }
    set x_outer_b [expr {$col_b - [contact_offset $min_l]}]
    set x_outer_c [expr {$col_c + [contact_offset $min_l]}]
    set x_mid [expr {($col_b + $col_c) / 2.0}]
    tap n $x_outer_b [dict get $r vdd]
    li_v $x_outer_b $y_p [dict get $r vdd]
    foreach x [list $x_outer_b $x_outer_c] {
        tap p $x [dict get $r vss]
        li_v $x $y_n [dict get $r vss]
    }
    li_h $y_p [expr {$col_b + [contact_offset $min_l]}] [expr {$col_c - [contact_offset $min_l]}]
    li_h $y_n [expr {$col_b + [contact_offset $min_l]}] [expr {$col_c - [contact_offset $min_l]}]
    li_v $x_outer_c $y_p $track1
    li_h $track1 $x_mid $x_outer_c
    li_v $x_mid $track1 $y_n
    poly_contact [expr {$col_b + 0.15}] [dict get $r track3] h
    poly_h [dict get $r track3] $col_b [expr {$col_b + 0.15}]
    mcon_at [expr {$col_b + 0.15}] [dict get $r track3]
    poly_contact $col_c [dict get $r track2] h
    mcon_at $col_c [dict get $r track2]
    mcon_at $x_mid $track1
    return $x_mid
}

# ------------------------------------------------------------------------------
# Write driver: data inverter and WBL select
# ------------------------------------------------------------------------------
set select_row [row_frame [expr {$y_keep_bot + 0.17}] $nor_p_w $nor_n_w]
row_rails $select_row
set x_mid [nor_row $select_row]
set y_inv_p [expr {[dict get $select_row p_top] - $inv_w / 2.0}]
set y_inv_n [expr {[dict get $select_row n_top] - $inv_w / 2.0}]
set x_inv_drain [inverter_pair $select_row $col_a $y_inv_p $y_inv_n $inv_w $inv_w]
poly_v $col_a [expr {$y_inv_p - $inv_w / 2.0 - 0.13}] [expr {$y_inv_n + $inv_w / 2.0 + 0.13}]

# D in, DB to the NOR, SEL out
set track1 [dict get $select_row track1]
set track2 [dict get $select_row track2]
set track3 [dict get $select_row track3]
set x_pad [expr {$col_a - 0.24}]
poly_h $track1 $x_pad $col_a
poly_contact $x_pad $track1
mcon_at $x_pad $track1
m1_h $track1 [expr {$x_pad - 0.145}] [expr {$x_d + 0.13}] 0.32
via1_at $x_d $track1
mcon_at $x_inv_drain $track2
m1_h $track2 [expr {$x_inv_drain - 0.145}] [expr {$col_c + 0.165}] 0.29
m1_h $track3 0 $width $line_w
via1_at $x_wren $track3
m1_h $track1 [expr {$x_sel - 0.13}] [expr {$x_mid + 0.145}] 0.32
via1_at $x_sel $track1
set y_d_top  $track1
set y_sel_top $track1
set y_wren_top $track3
set y_wren_b $track3

# ------------------------------------------------------------------------------
# Write driver: WBLB select
# ------------------------------------------------------------------------------
set select_b_row [row_frame [expr {[dict get $select_row bottom] - 0.5}] $nor_p_w $nor_n_w]
row_rails $select_b_row
set x_mid [nor_row $select_b_row]
set track1 [dict get $select_b_row track1]
set track2 [dict get $select_b_row track2]
set track3 [dict get $select_b_row track3]
m1_h $track2 [expr {$x_d - 0.13}] [expr {$col_c + 0.165}] 0.32
via1_at $x_d $track2
m1_h $track3 [expr {$x_wren - 0.13}] [expr {$col_b + 0.15 + 0.145}] 0.32
via1_at $x_wren $track3
m1_h $track1 [expr {$x_mid - 0.145}] [expr {$x_selb + 0.13}] 0.32
via1_at $x_selb $track1
m2_v $x_wren $y_wren_top $track3 $bl_w
set y_selb_top $track1

# ------------------------------------------------------------------------------
# Write driver: bitline restore and pull-downs
# ------------------------------------------------------------------------------
set bitline_row [row_frame [expr {[dict get $select_b_row bottom] - 0.5}] $up_w $dn_w]
row_rails $bitline_row
set track1 [dict get $bitline_row track1]
set track2 [dict get $bitline_row track2]
set track3 [dict get $bitline_row track3]
set y_up [expr {[dict get $bitline_row p_top] - $up_w / 2.0}]
set y_dn [expr {[dict get $bitline_row n_top] - $dn_w / 2.0}]
foreach {x x_bl x_pad x_gate_track} [list $col_a $x_wbl [expr {$col_a - 0.24}] $x_sel \
                                          $col_c $x_wblb [expr {$col_c - 0.24}] $x_selb] {
    set x_drain [inverter_pair $bitline_row $x $y_up $y_dn $up_w $dn_w]
    mcon_at $x_drain $track2
    m1_h $track2 [expr {min($x_drain, $x_bl) - 0.145}] [expr {max($x_drain, $x_bl) + 0.145}] 0.32
    via1_at $x_bl $track2

    poly_v $x [expr {$y_up - $up_w / 2.0 - 0.13}] $track1
    poly_h $track1 $x_pad $x
    poly_contact $x_pad $track1
    mcon_at $x_pad $track1

    poly_v $x [expr {$y_dn + $dn_w / 2.0 + 0.13}] $track3
    poly_h $track3 $x_pad $x
    poly_contact $x_pad $track3
    mcon_at $x_pad $track3
    m1_h $track3 [expr {min($x_pad, $x_gate_track) - 0.145}] [expr {max($x_pad, $x_gate_track) + 0.145}] 0.32
    via1_at $x_gate_track $track3
}
m1_h $track1 0 $width $line_w
set y_wrst_b $track1
set y_bottom [dict get $bitline_row bottom]

# tracks between the rows
m2_v $x_sel  $track3 $y_sel_top  $bl_w
m2_v $x_selb $track3 $y_selb_top $bl_w
m2_v $x_d    $y_bottom $y_d_top $bl_w
m2_v $x_wbl  $track2 0 $bl_w
m2_v $x_wblb $track2 0 $bl_w
m2_v $x_vss  $y_bottom 0 $bl_w
m2_v $x_vdd  $y_bottom 0 $bl_w

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
proc port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

for {set row 0} {$row < $rows} {incr row} {
    set y0 [expr {$row * $height}]
    port WWL$row   metal1 0 [expr {$y0 + $y_wwl - $line_w / 2.0}] 0.3 [expr {$y0 + $y_wwl + $line_w / 2.0}]
    port RWL$row   metal1 0 [expr {$y0 + $y_rwl - $line_w / 2.0}] 0.3 [expr {$y0 + $y_rwl + $line_w / 2.0}]
    port RFOOT$row metal1 0 [expr {$y0 + $y_pd - $foot_w / 2.0}] 0.3 [expr {$y0 + $y_pd + $foot_w / 2.0}]
}
port REPL   metal1 0 [expr {$y_replica + $y_repl - $line_w / 2.0}] 0.3 [expr {$y_replica + $y_repl + $line_w / 2.0}]
port PRE_B  metal1 0 [expr {$y_pre_b - $line_w / 2.0}] 0.3 [expr {$y_pre_b + $line_w / 2.0}]
port WREN_B metal1 0 [expr {$y_wren_b - $line_w / 2.0}] 0.3 [expr {$y_wren_b + $line_w / 2.0}]
port WRST_B metal1 0 [expr {$y_wrst_b - $line_w / 2.0}] 0.3 [expr {$y_wrst_b + $line_w / 2.0}]
port D      metal2 [expr {$x_d - $bl_w / 2.0}] $y_bottom [expr {$x_d + $bl_w / 2.0}] [expr {$y_bottom + 0.3}]
port SO     metal1 [expr {$x_so - 0.145}] [expr {$y_so - 0.145}] [expr {$x_so + 0.145}] [expr {$y_so + 0.145}]
port VDD    metal2 [expr {$x_vdd - $bl_w / 2.0}] $y_bottom [expr {$x_vdd + $bl_w / 2.0}] [expr {$y_bottom + 0.3}]
port VSS    metal2 [expr {$x_vss - $bl_w / 2.0}] $y_bottom [expr {$x_vss + $bl_w / 2.0}] [expr {$y_bottom + 0.3}]

# ------------------------------------------------------------------------------
# Save and write
# ------------------------------------------------------------------------------
# The empty start-up cell would be saved too and make writeall fail.
catch {cellname delete "(UNNAMED)"}
select top cell
puts [format "column: cell pitch %.3f x %.3f um, replica row %.3f um, bottom %.3f um" \
    $width $height $rep_height $y_bottom]
writeall force
gds write column.gds
quit -noprompt
