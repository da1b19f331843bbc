# SKY130 kit

namespace eval ::pamsize::kits {
    # The resistor minimum is 0.51 um because the Magic generator draws the body
    # shorter than l, and at 0.5 um the body fails the 0.35 um high-resistance poly rule.
    #
    # The resistor and capacitor figures were measured with ngspice on the
    # kit's models: ohms per um of length and at the ends at 27 C, the factor
    # at each corner temperature and at each passive corner. This resistor has
    # almost no temperature coefficient in these models.
    #
    # The BSIM4 models report cgg and cgd without the overlap, so the table adds
    # cgso and cgdo. They give dQg/dVd as cgd, a negative number.
    #
    # The strap current figures are the average current densities of the
    # kit's technology LEF, which hold at 90 C.
    #
    # The outer source and drain strips of a generated MOS reach end_diffusion
    # past the gate (the generator's diff_extension), and the strips between
    # fingers are finger_space long. The netlist writer takes the junctions of
    # each unit from them.
    variable sky130 {
        title       SKY130
        pdk         sky130A
        models      sky130A/libs.tech/combined/sky130.lib.spice
        magicrc     sky130A/libs.tech/magic/sky130A.magicrc
        gds_fix     {}
        spiceinit   {}
        blocks      {
            ldo  {limits signoff/ldo_sky130.limits.toml config signoff/ldo_sky130.toml}
            pump {limits signoff/pump_sky130.limits.toml config signoff/pump_sky130.toml
                  sizing {unit_w 10 switch_l 0.5 fly_w 30 fly_l 30 in_n_w 1 in_p_w 2.5
                          driver_share 0.25 fanout 4 well_w 2 well_settling 0.33
                          junction_area 0.78e-15 junction_perimeter 0.03e-15}}
        }
        length_unit {}
        sections    {tt tt ss ss ff ff sf sf fs fs}
        nmos        {device sky130_fd_pr__nfet_g5v0d10v5 min_w 0.42 min_l 0.5
                     probe m.%s.msky130_fd_pr__nfet_g5v0d10v5}
        pmos        {device sky130_fd_pr__pfet_g5v0d10v5 min_w 0.42 min_l 0.5
                     probe m.%s.msky130_fd_pr__pfet_g5v0d10v5}
        resistor    {device sky130_fd_pr__res_xhigh_po_0p35 min_w 0.35 min_l 0.51 width {}
                     per_um 7378.6 ends -261 temp {-40 0.99977 27 1 125 0.99845}
                     corner {high 1.1498 low 0.8502}}
        capacitor   {device sky130_fd_pr__cap_mim_m3_1 min_w 2 min_l 2
                     per_um2 2.0200e-15 corner {high 1.1220 low 0.8844}}
        sizing      {
            pass_w 10 pass_l 0.5
            pair_w 10 pair_l 2 pair_units 2
            mirror_w 5 mirror_l 2 mirror_units 2
            bias_n_w 5 bias_n_l 4 bias_ratio 8
            bias_p_w 5 bias_p_l 4 bias_p_units 1
            rbias_l 10 rbias_units 1
            start_pu_w 0.42 start_pu_l 20 start_pu_units 3
            start_pd_w 5 start_pd_l 1
            start_kick_w 0.42 start_kick_l 2
            clamp_w 10 clamp_l 0.5 clamp_pd_w 0.42 clamp_pd_l 2 clamp_cap_w 10 clamp_cap_l 4
            sense_w 10 sense_l 4 sense_units 1 sense_diode_units 1
            cc_w 30 cc_l 30
            div_unit 25e3 div_dummies 2
            ugf_measure rule rz_lengths {0.51 1 1.5 2}
        }
        tables      {
            lengths {0.5 1 2 4}
            width   10
            opvars  {id id gm gm gds gds cgg cgg cgd cgd cgs_overlap cgso
                     cgd_overlap cgdo vth vth vdsat vdsat}
            cgd_sign -1
        }
        layout      {
            generator   sky130
            mos         {diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100
                         topc 1 poverlap 0 doverlap 1 full_metal 1 viasrc 100 viadrn 100 viagate 100
                         viagb 0 viagr 0 viagl 0 viagt 0}
            resistor    {w 0.35 m 1 nx 1 dummy 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 snake 0 full_metal 1
                         n_guard 0 hv_guard 0 vias 1 viagb 0 viagt 0 viagl 0 viagr 0}
            capacitor   {nx 1 ny 1 dummy 0 square 0 dc 0 bconnect 1 tconnect 1 ccov 100}
            nmos_diffusion {mvndiff mvnmos}
            nmos_contact mvndiffc
            pmos_diffusion {mvpdiff mvpmos}
            pmos_contact mvpdiffc
            poly_contact polycont
            stripe_grow {x 0.03 y 0.06}
            gate_grow   {x 0.06 y 0.03}
            finger_space 0.29
            end_diffusion 0.29
            resistor_contact xpolycontact
            resistor_cut viali
            resistor_grow 0.03
            cap_contact mimcapcontact
            cap_cover   {mimcapcontact}
            metals      {locali metal1 metal2 metal3 metal4 metal5}
            cuts        {viali via1 via2 via3 via4}
            cut_size    {viali 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18}
            cut_margin  {viali 0.06 via1 0.03 via2 0.045 via3 0.03 via4 0.12}
            pad_size    {locali 0.24 metal1 0.29 metal2 0.26 metal3 0.5 metal4 0.5 metal5 1.0}
            roles       {pin metal1 track metal2 trunk metal3 over metal4 well nwell
                         cap_bottom metal3 cap_top metal4}
            straps      {metal3 metal4 metal5}
            ring_bands  {tap 0.41 locali 0.17 metal1 0.29}
            ring_cuts   {contact 0.17 viali 0.17}
            ring_corner 0.3
            taps        {p_tap mvpsubdiff p_contact mvpsubdiffcont n_tap mvnsubdiff n_contact mvnsubdiffcont}
            groups      {clearance 1.0 well_margin 0.6 exit_overhang 0.5}
            tracks      {width 0.32 pitch 0.7 clearance 0.46 spacing 0.5 row_gap 0.5 riser 0.26
                         pin_inset 0.1 reach 0.3}
            pass        {row_space 0.8 spine 0.5 strap_target 6.0 strap_gap 1.6 ring_gap 1.5
                         stripe_width 0.4 segment 24 tap_space 0.5 row_overhead 2.5 bar_reach 0.2
                         bar_split 0.2 bar_edge 0.04 via_split 0.3 via_edge 0.1 tap_via_split 0.4
                         tap_via_edge 0.2 spine_gap 1.0 gate_reach 0.3 strap_clear 1.0 strap_inset 0.2
                         strap_cut_min 1.6 joint_inset 0.1 bus 0.8 bus_inset 1.0 gate_wire 0.4}
            compensation {cap_gap 1.2 cap_spine 2.0 cap_bar 2.0 bar_clear 1.0 rz_gap 0.6
                         exit_clear 1.0 exit_reach 0.3 wire 0.4}
            floorplan   {unit_gap 0.6 resistor_gap 0.6 row_limit 60 group_gap 3.0 block_gap 3.0
                         trunk_width 0.6 trunk_pitch 1.2 header_room 5.0 raise_length 0.9
                         raise_height 0.34 bus_overlap 2.0 tie_overlap 0.5 route_clear 0.4
                         header_clear 1.0 gate_route 1.0 header_gap 2.5 header_inset 0.5
                         footer_overlap 2.0 strap_overlap 0.5 cut_clear 0.3 trunk_reach 0.5
                         label_length 5.0 label_height 1.0}
            current     {margin 1.5 figure_temp 90 hot_temp 125 activation 0.9}
            current_density {metal3 6.8 metal4 6.8 metal5 10.17}
        }
    }
}
