# SKY130 kit

namespace eval ::pamsize::kits {
    # The resistor minimum is 0.51 um because the Magic generator draws the body
    # shorter than l, and at 0.5 um the body fails the 0.35 um high-resistance poly rule.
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
        length_unit {}
        sections    {tt tt ss ss ff ff sf sf fs fs}
        nmos        {device sky130_fd_pr__nfet_g5v0d10v5 min_w 0.42 min_l 0.5
                     probe m.%s.msky130_fd_pr__nfet_g5v0d10v5}
        pmos        {device sky130_fd_pr__pfet_g5v0d10v5 min_w 0.42 min_l 0.5
                     probe m.%s.msky130_fd_pr__pfet_g5v0d10v5}
        resistor    {device sky130_fd_pr__res_xhigh_po_0p35 min_w 0.35 min_l 0.51}
        capacitor   {device sky130_fd_pr__cap_mim_m3_1 min_w 2 min_l 2}
        tables      {
            lengths {0.5 1 2 4}
            width   10
            opvars  {id id gm gm gds gds cgg cgg cgd cgd cgs_overlap cgso
                     cgd_overlap cgdo vth vth vdsat vdsat}
            cgd_sign -1
        }
    }
}
