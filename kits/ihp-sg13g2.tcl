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
    variable ihp-sg13g2 {
        title       {IHP SG13G2}
        pdk         ihp-sg13g2
        models      ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib
        magicrc     ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
        spiceinit   ihp-sg13g2/libs.tech/ngspice/.spiceinit
        limits      signoff/ldo_ihp.limits.toml
        config      signoff/ldo_ihp.toml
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
            bias_n_w 5 bias_n_l 4 bias_ratio 8
            bias_p_w 5 bias_p_l 4 bias_p_units 1
            rbias_l 22.6 rbias_units 1
            start_pu_w 0.42 start_pu_l 20 start_pu_units 3
            start_pd_w 5 start_pd_l 1
            start_kick_w 0.42 start_kick_l 2
            cc_w 30 cc_l 30
            div_unit 25e3 div_dummies 2
        }
        tables      {
            lengths {0.45 1 2 4}
            width   10
            opvars  {id ids gm gm gds gds cgg cgg cgd cgd cgs_overlap cgsol
                     cgd_overlap cgdol vth vth vdsat vdss}
            cgd_sign 1
        }
    }
}
