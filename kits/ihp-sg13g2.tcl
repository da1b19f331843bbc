# IHP SG13G2 kit

namespace eval ::pamsize::kits {
    # The thick-oxide PMOS may be drawn at 0.4 um, but the tables start at
    # 0.45 um so both devices share one set of lengths.
    #
    # The resistor and capacitor figures were measured with ngspice on the
    # kit's models (cornerRES and cornerCAP): ohms per um of length of a
    # 0.5 um wide rhigh and at its ends at 27 C, the factor at each corner
    # temperature and at each passive corner.
    #
    # The PSP models report cgg and cgd without the overlap, so the table adds
    # cgsol and cgdol. They give -dQg/dVd as cgd, a positive number.
    #
    # The strap current figures are those of the SG13G2 Process Specification,
    # section 2.15 (Maximum Current Densities), which hold at 105 C. Metal2 pads
    # are left off the device cells (viasrc 0, vias 0) so that they carry only
    # Metal1, and TopMetal1 covers the whole MIM (rule MIM.e).
    #
    # The outer source and drain strips of a generated MOS reach end_diffusion
    # past the gate (the contact's distance from the gate, half its width and
    # the diffusion around it, 0.19 + 0.08 + 0.07 um), and the strips between
    # fingers are finger_space long. These are the z1 and z2 of the kit's
    # thick-oxide MOS models. The netlist writer takes the junctions of each
    # unit from them.
    variable ihp-sg13g2 {
        title       {IHP SG13G2}
        pdk         ihp-sg13g2
        models      ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib
        magicrc     ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
        gds_fix     ihp-sg13g2-fix.py
        spiceinit   ihp-sg13g2/libs.tech/ngspice/.spiceinit
        blocks      {
            ldo  {limits signoff/ldo_ihp.limits.toml config signoff/ldo_ihp.toml}
        }
        length_unit u
        sections    {tt mos_tt ss mos_ss ff mos_ff sf mos_sf fs mos_fs}
        nmos        {device sg13_hv_nmos min_w 0.15 min_l 0.45 probe n.%s.nsg13_hv_nmos}
        pmos        {device sg13_hv_pmos min_w 0.15 min_l 0.4 probe n.%s.nsg13_hv_pmos}
        resistor    {device rhigh min_w 0.5 min_l 0.5 width 0.5
                     per_um 3238.1 ends 320 temp {-40 1.1635 27 1 125 0.7948}
                     corner {wcs 1.2473 bcs 0.7527}}
        capacitor   {device cap_cmim min_w 2 min_l 2
                     per_um2 1.5053e-15 corner {wcs 1.0997 bcs 0.9004}}
        sizing      {
            pass_w 10 pass_l 0.45
            pair_w 10 pair_l 2 pair_units 2
            mirror_w 5 mirror_l 2 mirror_units 2
            bias_n_w 20 bias_n_l 2 bias_ratio 8
            bias_p_w 5 bias_p_l 4 bias_p_units 1
            rbias_l 40 rbias_units 1
            start_pu_w 0.42 start_pu_l 20 start_pu_units 6
            start_pd_w 40 start_pd_l 1
            start_kick_w 0.42 start_kick_l 2
            clamp_w 10 clamp_l 0.45 clamp_pd_w 0.42 clamp_pd_l 2 clamp_cap_w 10 clamp_cap_l 4
            sense_w 5 sense_l 4 sense_units 1 sense_diode_units 1
            cc_w 30 cc_l 30
            div_unit 25e3 div_dummies 2
            ugf_measure loop rz_lengths {0.5 1 1.5 2 3 4 5 6 7}
        }
        tables      {
            lengths {0.45 1 2 4}
            width   10
            opvars  {id ids gm gm gds gds cgg cgg cgd cgd cgs_overlap cgsol
                     cgd_overlap cgdol vth vth vdsat vdss}
            cgd_sign 1
        }
        layout      {
            generator   sg13g2
            mos         {diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100
                         topc 1 poverlap 0 doverlap 1 full_metal 1 conn_gates 0 gate_ring 0 ccols 1
                         viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 doports 1}
            resistor    {w 0.5 m 1 nx 1 dummy 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 snake 0 full_metal 1
                         n_guard 0 hv_guard 0 vias 0 bar 0 viagb 0 viagt 0 viagl 0 viagr 0 doports 1}
            capacitor   {nx 1 ny 1 dummy 0 square 0 dc 0 tabwidth 1.0 upcontact 0 bconnect 1
                         tconnect 1 ccov 100 doports 1}
            nmos_diffusion {hvndiff hvnmos}
            nmos_contact hvndiffc
            pmos_diffusion {hvpdiff hvpmos}
            pmos_contact hvpdiffc
            poly_contact polycont
            stripe_grow {x 0.05 y 0}
            gate_grow   {x 0.09 y 0}
            finger_space 0.38
            end_diffusion 0.34
            resistor_contact polycont
            resistor_cut polycont
            resistor_grow 0.05
            cap_contact mimcapcontact
            cap_cover   {mimcapcontact mimcap}
            metals      {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
            cuts        {via1 via2 via3 via4 via5 via6}
            cut_size    {via1 0.2 via2 0.2 via3 0.2 via4 0.2 via5 0.62 via6 1.9}
            cut_margin  {via1 0.05 via2 0.05 via3 0.05 via4 0.05 via5 0.32 via6 0.1}
            pad_size    {metal1 0.3 metal2 0.38 metal3 0.38 metal4 0.38 metal5 0.38 metal6 1.64 metal7 2.0}
            roles       {pin metal1 track metal2 trunk metal3 over metal4 well nwell
                         cap_bottom metal5 cap_top metal6}
            straps      {metal3 metal4 metal5 metal6}
            ring_bands  {tap 0.41 metal1 0.29}
            ring_cuts   {contact 0.16}
            ring_corner 0.3
            taps        {p_tap hvpsubdiff p_contact hvpsubdiffcont n_tap hvnsubdiff n_contact hvnsubdiffcont}
            groups      {clearance 1.0 well_margin 0.7 exit_overhang 0.5}
            tracks      {width 0.32 pitch 0.7 clearance 0.46 spacing 0.5 row_gap 0.5 riser 0.26
                         pin_inset 0.1 reach 0.3}
            pass        {row_space 0.8 spine 0.5 strap_target 6.0 strap_gap 2.0 ring_gap 1.5
                         stripe_width 0.4 segment 24 tap_space 0.5 row_overhead 2.5 bar_reach 0.2
                         bar_split 0.2 bar_edge 0.04 via_split 0.3 via_edge 0.1 tap_via_split 0.4
                         tap_via_edge 0.2 spine_gap 1.0 gate_reach 0.3 strap_clear 1.0 strap_inset 0.2
                         strap_cut_min 1.6 joint_inset 0.1 bus 0.8 bus_inset 1.0 gate_wire 0.4}
            compensation {cap_gap 1.2 cap_spine 2.0 cap_bar 2.0 bar_clear 2.0 rz_gap 0.8
                         exit_clear 1.0 exit_reach 0.3 wire 0.4}
            floorplan   {unit_gap 0.6 resistor_gap 0.8 row_limit 60 group_gap 3.0 block_gap 3.0
                         trunk_width 0.6 trunk_pitch 1.2 header_room 5.0 raise_length 0.9
                         raise_height 0.34 bus_overlap 2.0 tie_overlap 0.5 route_clear 0.4
                         header_clear 1.0 gate_route 1.0 header_gap 2.5 header_inset 0.5
                         footer_overlap 2.0 strap_overlap 0.5 cut_clear 0.3 trunk_reach 0.5
                         label_length 5.0 label_height 1.0}
            current     {margin 1.5 figure_temp 105 hot_temp 125 activation 0.9}
            current_density {metal3 2 metal4 2 metal5 2 metal6 15}
        }
    }
}
