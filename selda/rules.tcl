# ==========================================================================
#  rules.tcl : SKY130 drawing rules used by selda, in um
# ==========================================================================

namespace eval selda::rules {
    variable value [dict create]

    # --------------------------------------------------------------------
    #  Table: name  value  rule
    # --------------------------------------------------------------------
    foreach {name number rule} {
        grid                0.005   x.1
        poly_width          0.15    poly.1a
        poly_space          0.21    poly.2
        poly_diff_space     0.075   poly.4
        diff_past_gate      0.25    poly.7
        poly_endcap         0.13    poly.8
        diff_width          0.15    difftap.1
        nfet_min_w          0.42    difftap.2
        sc_min_w            0.36    difftap.2
        pfet_min_w          0.42    difftap.2
        diff_space          0.27    difftap.3
        nwell_pdiff_enc     0.18    difftap.8
        nwell_ndiff_space   0.34    difftap.9
        nwell_ntap_enc      0.18    difftap.10
        nwell_width         0.84    nwell.1
        nwell_space         1.27    nwell.2a
        tap_min_area        0.0701  nsd.10b
        licon               0.17    licon.1
        licon_space         0.17    licon.2
        licon_diff_enc      0.04    licon.5a
        licon_diff_enc_dir  0.06    licon.5c
        licon_tap_enc_dir   0.12    licon.7
        licon_poly_enc      0.05    licon.8
        licon_poly_enc_dir  0.08    licon.8a
        licon_pdiff_space   0.235   licon.9
        licon_gate_space    0.055   licon.11
        licon_scgate_space  0.05    licon.11
        pc_diff_space       0.19    licon.14
        li_width            0.17    li.1
        li_space            0.17    li.3
        li_licon_enc_dir    0.08    li.5
        li_min_area         0.0561  li.6
        li_res_width        0.29    li.7
        mcon                0.17    ct.1
        mcon_space          0.19    ct.2
        m1_mcon_enc         0.03    m1.4
        m1_mcon_enc_dir     0.06    m1.5
        m1_width            0.14    m1.1
        m1_space            0.14    m1.2
        m1_min_area         0.083   m1.6
        via1                0.15    via.1a
        via1_space          0.17    via.2
        m1_via1_enc         0.055   via.4a
        m1_via1_enc_dir     0.085   via.5a
        m2_width            0.14    m2.1
        m2_space            0.14    m2.2
        m2_via1_enc         0.055   m2.4
        m2_via1_enc_dir     0.085   m2.5
        m2_min_area         0.0676  m2.6
        via2                0.20    via2.1a
        via2_space          0.20    via2.2
        m2_via2_enc         0.04    via2.4
        m2_via2_enc_dir     0.085   via2.4a
        m3_width            0.30    m3.1
        m3_space            0.30    m3.2
        m3_via2_enc         0.065   m3.4
        m3_min_area         0.24    m3.6
        implant_width       0.38    nsd.1
        hvtp_width          0.38    hvtp.1
    } {
        dict set value $name [list $number $rule]
    }

    # ------------------------------------------------------------------
    #  The hd row (sky130_fd_sc_hd, read from its inv_1 layout)
    # ------------------------------------------------------------------
    foreach {name number rule} {
        row_height          2.72    unithd
        site_width          0.46    unithd
        rail_width          0.48    hd
        rail_li_half        0.085   hd
        track_x0            0.23    hd
        track_x_pitch       0.46    hd
        track_y0            0.17    hd
        track_y_pitch       0.34    hd
        nwell_y1            1.305   hd
        nwell_y2            2.91    hd
        nwell_side          0.19    hd
        nsdm_y1            -0.19    hd
        nsdm_y2             1.015   hd
        psdm_y1             1.355   hd
        psdm_y2             2.91    hd
        hvtp_y1             1.25    hd
        hvtp_y2             2.72    hd
        npc_y1              0.975   hd
        npc_y2              1.345   hd
        pc_y1               1.075   hd
    } {
        dict set value $name [list $number $rule]
    }
}

# Value of a rule, in um
proc selda::rules::get {name} {
    variable value
    if {![dict exists $value $name]} {
        error "selda: no rule named '$name'"
    }
    return [lindex [dict get $value $name] 0]
}

# Kit rule name behind a value
proc selda::rules::cite {name} {
    variable value
    return [lindex [dict get $value $name] 1]
}

proc selda::rule {name} {
    return [selda::rules::get $name]
}

# The rules every recipe draws with, set as locals of the calling recipe
proc selda::rules::locals {} {
    foreach {local name} {
        height   row_height
        licon    licon
        cut      mcon
        enc      licon_poly_enc
        enc_dir  licon_poly_enc_dir
        gap      licon_scgate_space
        li_over  li_licon_enc_dir
        li_space li_space
        li_width li_width
        rail_li  rail_li_half
        m1_enc   m1_mcon_enc
        m1_dir   m1_mcon_enc_dir
        m1_space m1_space
        pc_y1    pc_y1
    } {
        upvar 1 $local value
        set value [get $name]
    }
    upvar 1 m1_w m1_w pc_y2 pc_y2
    set m1_w [expr {[get mcon] + 2 * [get m1_mcon_enc]}]
    set pc_y2 [expr {[get pc_y1] + [get licon]}]
}
