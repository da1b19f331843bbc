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
    variable sky130 {
        title       SKY130
        pdk         sky130A
        models      sky130A/libs.tech/combined/sky130.lib.spice
        magicrc     sky130A/libs.tech/magic/sky130A.magicrc
        spiceinit   {}
        limits      signoff/ldo_sky130.limits.toml
        config      signoff/ldo_sky130.toml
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
            cc_w 30 cc_l 30
            div_unit 25e3 div_dummies 2
        }
        tables      {
            lengths {0.5 1 2 4}
            width   10
            opvars  {id id gm gm gds gds cgg cgg cgd cgd cgs_overlap cgso
                     cgd_overlap cgdo vth vth vdsat vdsat}
            cgd_sign -1
        }
    }
}
