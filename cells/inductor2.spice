* ---------------------------------------------------------------------------
* inductor2.spice   model of the kit's symmetric octagonal coil
* ---------------------------------------------------------------------------

* Physical pi model of the kit's inductor2 PCell, computed from its drawn
* geometry and the SG13G2 stack of the kit vendor's own EM set-up: TopMetal2
* turns 3 um thick with their bottom 11.23 um over the EPI, TopMetal1
* crossings and leads 2.8 um under them, 11 mohm/sq on TopMetal2 and
* 18 mohm/sq on TopMetal1 (SG13G2 Process Specification, section 2.13),
* 1.1 ohm per TopVia2 cut (section 2.14) and a substrate of 2 S/m.
* The substrate node is ground.

* skin depth in TopMetal2 and the rise of resistance over the strip's
* cross-section, with the skin layer taken around all four faces
.func inductor2_depth(f)        = {sqrt(3.3e-8 / (3.14159265358979 * f * 1.25663706e-6))}
.func inductor2_layer(f)        = {inductor2_depth(f) * (1 - exp(-1.5e-6 / inductor2_depth(f)))}
.func inductor2_rise(f, width)  = {width * 3e-6 / (width * 3e-6 - (width - 2 * inductor2_layer(f)) * (3e-6 - 2 * inductor2_layer(f)))}

.subckt inductor2 A B w=2u s=2.1u d=15.48u nr_r=1 lscale=1 cscale=1

* lscale and cscale scale the inductance and every capacitance for the
* tolerance sweeps. A netlist written from the layout leaves them at 1.

* stack
.param eps_ox   = 3.630e-11        ; 4.1 e0
.param eps_si   = 1.0536e-10       ; 11.9 e0
.param mu0      = 1.25663706e-6
.param h_tm2    = 11.23u
.param t_tm2    = 3u
.param h_tm1    = 6.43u
.param gap_tm   = 2.8u             ; TopMetal1 top to TopMetal2 bottom
.param rsh_tm2  = 0.011
.param rsh_tm1  = 0.018
.param r_tv2    = 1.1
.param sigma_si = 2
.param tc_metal = 3.8e-3           ; TopMetal2, per K from 27 C

* PCell limits
* The PCell quietly draws its own minimum when d is smaller, so a netlist
* below it would describe a coil that is not drawn. Such a geometry stops
* the run at the guard below instead of giving a figure.
.param d_min    = {nr_r == 1 ? 2.4142 * (s + 2 * w) : nr_r == 2 ? 4.8284 * (0.7071 * w + 0.9143 * s + w + 0.02u) : 2.4142 * (1.4142 * w + 3.8286 * s + 4 * w)}
.param valid    = {nr_r >= 1 && nr_r == floor(nr_r) && w >= 1.99u && s >= 2.09u && d >= d_min - 0.02u}

* geometry
* Turn k's centre line sits at d/2 + w/2 + k (w + s) across flats, and an
* octagon's perimeter is 8 tan(22.5 deg) = 3.3137 times its width.
.param pitch    = {w + s}
.param d_out    = {d + 2 * nr_r * w + 2 * (nr_r - 1) * s}
.param d_avg    = {(d + d_out) / 2}
.param fill     = {(d_out - d) / (d_out + d)}
.param length   = {3.3137 * nr_r * (d + w + (nr_r - 1) * pitch)}
.param lead     = {30u + nr_r * w + (nr_r - 1) * s}
.param cuts     = {max(1, floor((w / 1u + 0.06) / 1.96))}
.param arrays   = {nr_r > 1 ? 2 * nr_r : 0}

* inductance, current-sheet expression for an octagon (Mohan et al.)
.param l_dc     = {lscale * mu0 * nr_r * nr_r * d_avg * 1.07 / 2 * (ln(2.29 / fill) + 0.19 * fill * fill)}

* DC resistance: turns, two leads on TopMetal1 (TopMetal2 for one turn),
* and a via array at each lead and at each end of every crossing
.param r_turns  = {rsh_tm2 * length / w}
.param r_leads  = {(nr_r > 1 ? rsh_tm1 : rsh_tm2) * 2 * lead / w}
.param r_vias   = {arrays * r_tv2 / (cuts * cuts)}
.param r_dc     = {r_turns + r_leads + r_vias}

* rise of resistance with frequency
* Each R || L section takes the rise over the two octaves around its
* corner, so their sum stays within 6 percent of the skin-layer value from
* 0.5 to 20 GHz. A section is an inductor below its corner, and the main
* inductor gives that back, so l_dc holds at low frequency. The skin
* resistance goes as the square root of the metal's resistivity, so the
* sections take half its temperature coefficient.
.param f1       = 0.25g
.param f2       = 1g
.param f3       = 4g
.param f4       = 16g
.param r_skin1  = {r_turns * (inductor2_rise(2 * f1, w) - inductor2_rise(f1 / 2, w))}
.param r_skin2  = {r_turns * (inductor2_rise(2 * f2, w) - inductor2_rise(f2 / 2, w))}
.param r_skin3  = {r_turns * (inductor2_rise(2 * f3, w) - inductor2_rise(f3 / 2, w))}
.param r_skin4  = {r_turns * (inductor2_rise(2 * f4, w) - inductor2_rise(f4 / 2, w))}
.param l_skin1  = {r_skin1 / (6.28318531 * f1)}
.param l_skin2  = {r_skin2 / (6.28318531 * f2)}
.param l_skin3  = {r_skin3 / (6.28318531 * f3)}
.param l_skin4  = {r_skin4 / (6.28318531 * f4)}
.param l_main   = {l_dc - l_skin1 - l_skin2 - l_skin3 - l_skin4}

* oxide capacitance, split over the two halves
* Area term and edge fringe of a line over a plane (Sakurai and Tamaru),
* with the fringe on the coil's inner and outer edges only, because the
* 2.1 to 3 um gaps between turns are small against the 11.23 um height.
* The TopMetal1 leads add their area over 6.43 um.
.param c_plate  = {eps_ox * 1.15 * length * w / h_tm2}
.param c_edge   = {eps_ox * 1.40 * pwr(t_tm2 / h_tm2, 0.222) * 3.3137 * (d + d_out)}
.param c_lead   = {eps_ox * 2 * lead * w / h_tm1}
.param c_ox     = {cscale * (c_plate + c_edge + c_lead) / 2}

* substrate under each half
* Spreading resistance of a disc of the coil's area on a half space,
* 1/(4 sigma r), doubled for each half. The substrate's own capacitance
* has its dielectric relaxation time eps_si/sigma. The EPI under the
* PWell block is 3.75 um thick and adds little lateral conduction.
.param r_disc   = {0.5135 * d_out}
.param r_sub    = {2 / (4 * sigma_si * r_disc)}
.param c_sub    = {cscale * eps_si / sigma_si / r_sub}

* capacitance across the coil
* TopMetal1 crossings (45 deg, sqrt(2) w^2 each) and leads (under every
* outer turn) through 2.8 um, counted in full, and the sidewalls of
* adjacent turns weighted by the (n-1)/n^2 share of the coil's voltage
* that sits between them.
.param c_cross  = {eps_ox * (1.4142 + 2) * (nr_r - 1) * w * w / gap_tm}
.param c_turns  = {eps_ox * t_tm2 / s * 3.3137 * d_avg * (nr_r - 1) / (nr_r * nr_r)}
.param c_across = {cscale * (c_cross + c_turns)}

* guard
Iinductor2_geometry_outside_pcell_range A A dc {valid ? 0 : sqrt(-1)}

* series branch
Rdc     A   n1   {r_dc}     tc1={tc_metal}
Lmain   n1  n2   {l_main}
Rskin1  n2  n3   {r_skin1}  tc1={tc_metal / 2}
Lskin1  n2  n3   {l_skin1}
Rskin2  n3  n4   {r_skin2}  tc1={tc_metal / 2}
Lskin2  n3  n4   {l_skin2}
Rskin3  n4  n5   {r_skin3}  tc1={tc_metal / 2}
Lskin3  n4  n5   {l_skin3}
Rskin4  n5  B    {r_skin4}  tc1={tc_metal / 2}
Lskin4  n5  B    {l_skin4}

* shunt branches
Cacross A   B    {c_across}
CoxA    A   sa   {c_ox}
RsubA   sa  0    {r_sub}
CsubA   sa  0    {c_sub}
CoxB    B   sb   {c_ox}
RsubB   sb  0    {r_sub}
CsubB   sb  0    {c_sub}

.ends inductor2
