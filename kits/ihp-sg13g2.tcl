# IHP SG13G2 kit

namespace eval ::pamsize::kits {
    # The thick-oxide PMOS may be drawn at 0.4 um, but the tables start at
    # 0.45 um so both devices share one set of lengths.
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
        length_unit u
        sections    {tt mos_tt ss mos_ss ff mos_ff sf mos_sf fs mos_fs}
        nmos        {device sg13_hv_nmos min_w 0.15 min_l 0.45 probe n.%s.nsg13_hv_nmos}
        pmos        {device sg13_hv_pmos min_w 0.15 min_l 0.4 probe n.%s.nsg13_hv_pmos}
        resistor    {device rhigh min_w 0.5 min_l 0.5}
        capacitor   {device cap_cmim min_w 2 min_l 2}
        tables      {
            lengths {0.45 1 2 4}
            width   10
            opvars  {id ids gm gm gds gds cgg cgg cgd cgd cgs_overlap cgsol
                     cgd_overlap cgdol vth vth vdsat vdss}
            cgd_sign 1
        }
    }
}
