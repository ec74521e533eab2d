#!/usr/bin/env python3
"""Types out the regular xschem schematics of three leaf cells: ls_switch, ls_holdcap, ls_atten.

Each is an array of equal units (switch fingers, MIM units, resistor segments), so a short script
writes them and keeps the units identical; the sizes and their reasons are set here, and the script
puts each reason beside its device. Run it from anywhere: `python3 xschem/gen_leaf_cells.py`.
Its outputs are committed beside it; edit the sizes here, never in the .sch files.
"""
import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))

# ---- kit constants (models_capacitors.spice, models_resistors.spice, nominal corner) ----------
MIM_CA = 2.0e-15     # F/um2, area term of cap_mim_m3_1 (no perimeter term in the model)
MIM_DW = 0.15        # um, added to W and to L
RHP_RS = 325.0       # Ohm/sq, res_high_po body
RHP_HEAD = 345.8312  # Ohm um, one contact head per device, over (W + 0.1558)
RHP_DL = 0.247       # um, added to L

# ---- sizes ------------------------------------------------------------------------------
SW_W = 10.0          # um, every finger of the main switch and of the dummy
SW_L = 0.15
SW_MAIN_N = 12       # main fingers: 120 um
SW_DUMMY_N = SW_MAIN_N // 2
# The layout shares diffusion: att | M | hold | D | hold | M | att ... in one row, at the kit
# generator's finger pitch (0.48 um). A strip between two gates is 0.33 um wide and split evenly
# between its two fingers; the strip at each end of the row is 0.31 um and belongs to one main
# finger (MM1 and MM12 here). Perimeters include the gate edge, as Magic counts them.
SW_STRIP = 0.33
SW_STRIP_END = 0.31

CH_UNIT = 11.03      # um, square hold-cap unit, 250 fF
CH_N = 8

R_W = 5.73           # um, the kit's widest res_high_po
# The segment is 22.08 um so that tau stays under 5 ns at ss_hot with C1 and C2 raised, while the
# rail draws under 0.5 mA at ff_hot (about 497 uA).
R_L = 22.08          # um, one segment
R_S = 2              # segments in series in a string
R_P = 2              # strings in parallel: a resistor is R_S * R_P = 4 segments
# C1 and C2 are 8 % over the hold side's share, so that the switch's residue at ff_hot stays
# inside 1.5 mV with the extracted switch, also with the hold side 10 % larger.
C_UNIT_W = 12.40     # um, C1 and C2 unit (315 fF)
C_UNIT_L = 12.40     # um
C_N = 5              # units in C1 and in C2 each
C0_UNIT = 11.6       # um, rail decoupling unit (276 fF)
C0_N = 16            # units in C0
PD_W = 400.0         # um, power-down switch in R2's foot, in fingers of PD_W / PD_NF
PD_NF = 40
PD_L = 0.15
INV_WN = 1.0         # um, the inverter of pd that drives it
INV_WP = 2.0
INV_L = 0.25         # pfet at 0.25 um: at ff_hot a 0.15 um pfet leaks about 100 nA/um


def mim(w, l):
    return MIM_CA * (w + MIM_DW) * (l + MIM_DW)


def rseg(w, l):
    weff = w - 0.001
    return RHP_HEAD / (weff + 0.1558) + RHP_RS * (l + RHP_DL) / weff


HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
FET_AREAS = '''ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0'''


def text(s, x, y, size=0.2):
    return "T {%s} %g %g 0 0 %g %g {}\n" % (s, x, y, size, size)


def pin(kind, y, lab, n):
    return "C {devices/%s.sym} 0 %d 0 0 {name=p%d lab=%s}\n" % (kind, y, n, lab)


def lab(x, y, net, name, left=False):
    # lab_pin's connection point is its origin; flip it for labels right of a pin
    return "C {devices/lab_pin.sym} %g %g 0 %d {name=%s lab=%s}\n" % (x, y, 0 if left else 1, name, net)


def nfet(name, x, y, w, l, d, g, s, b, note, nf=1, areas=FET_AREAS):
    out = ("C {sky130_fd_pr/nfet_01v8.sym} %g %g 0 0 {name=%s\nW=%g\nL=%g\nnf=%d\nmult=1\n%s\n"
           "model=nfet_01v8\nspiceprefix=X\n}\n" % (x, y, name, w, l, nf, areas))
    out += lab(x + 20, y - 30, d, "l" + name + "d")
    out += lab(x - 20, y, g, "l" + name + "g", left=True)
    out += lab(x + 20, y + 30, s, "l" + name + "s")
    out += lab(x + 20, y, b, "l" + name + "b")
    out += text(note, x - 60, y + 50, 0.15)
    return out


def pfet(name, x, y, w, l, nf, d, g, s, b, note):
    out = ("C {sky130_fd_pr/pfet_01v8.sym} %g %g 0 0 {name=%s\nW=%g\nL=%g\nnf=%d\nmult=1\n%s\n"
           "model=pfet_01v8\nspiceprefix=X\n}\n" % (x, y, name, w, l, nf, FET_AREAS))
    out += lab(x + 20, y + 30, d, "l" + name + "d")
    out += lab(x - 20, y, g, "l" + name + "g", left=True)
    out += lab(x + 20, y - 30, s, "l" + name + "s")
    out += lab(x + 20, y, b, "l" + name + "b")
    out += text(note, x - 60, y + 50, 0.15)
    return out


def cap(name, x, y, w, l, top, bot, note):
    out = ("C {sky130_fd_pr/cap_mim_m3_1.sym} %g %g 0 0 {name=%s model=cap_mim_m3_1 W=%g L=%g MF=1 "
           "spiceprefix=X}\n" % (x, y, name, w, l))
    out += lab(x, y - 30, top, "l" + name + "t")
    out += lab(x, y + 30, bot, "l" + name + "b")
    out += text(note, x - 40, y + 50, 0.15)
    return out


def res(name, x, y, w, l, p, m, b, note):
    out = ("C {sky130_fd_pr/res_high_po.sym} %g %g 0 0 {name=%s\nW=%g\nL=%g\nmodel=res_high_po\n"
           "spiceprefix=X\nmult=1}\n" % (x, y, name, w, l))
    out += lab(x, y - 30, p, "l" + name + "p")
    out += lab(x, y + 30, m, "l" + name + "m")
    out += lab(x - 20, y, b, "l" + name + "b", left=True)
    out += text(note, x - 40, y + 50, 0.15)
    return out


GEN = "Typed out by gen_leaf_cells.py beside it: edit the sizes there."


def strip(width, shares):
    """Area (um2) and perimeter (um) of a finger's share of one source or drain strip."""
    return width * SW_W / shares, 2 * (SW_W + width) / shares


def drawn_areas(drain, source):
    ad, pd = drain
    as_, ps = source
    return ("ad=%.4g pd=%.4g as=%.4g ps=%.4g\nnrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0"
            % (ad, pd, as_, ps))


def holdcap():
    cu = mim(CH_UNIT, CH_UNIT)
    s = HEADER
    s += text("ls_holdcap: the 2 pF hold capacitor CH, %d equal cap_mim_m3_1 units in parallel.\n"
              "Top plate (c0) on hold; bottom plate (c1, which carries the substrate parasitic) on vss.\n"
              "Kit model: C = Ca (W + dW)(L + dW): Ca = 2.00 fF/um2 and dW = 0.15 um at nominal cap\n"
              "(1.78 fF/um2 and 0.055 um at cap low, 2.23 fF/um2 and 0.245 um at cap high); it has no\n"
              "perimeter term. One %.2f x %.2f um unit is %.0f fF: %.2f pF in all (%.2f pF at cap low,\n"
              "%.2f pF at cap high). kT/C at 27 C: 45 uV rms. Square units of one size, each its own\n"
              "instance (no m=). The layout rings them with 16 dummy units, both plates on vss,\n"
              "which LVS drops.\n%s"
              % (CH_N, CH_UNIT, CH_UNIT, cu * 1e15, CH_N * cu * 1e12,
                 CH_N * 1.78e-15 * (CH_UNIT + 0.055) ** 2 * 1e12,
                 CH_N * 2.23e-15 * (CH_UNIT + 0.245) ** 2 * 1e12, GEN), 0, -560, 0.3)
    s += pin("iopin", -300, "hold", 1) + pin("iopin", -270, "vss", 2)
    for i in range(1, CH_N + 1):
        s += cap("CU%d" % i, 100 + 140 * i, -100, CH_UNIT, CH_UNIT, "hold", "vss",
                 "CU%d: %.2f x %.2f um,\n%.0f fF, 1/%d of CH" % (i, CH_UNIT, CH_UNIT, cu * 1e15, CH_N))
    return s


def atten():
    rs = rseg(R_W, R_L)
    rr = rs * R_S / R_P
    nseg = R_S * R_P
    cu = mim(C_UNIT_W, C_UNIT_L)
    # ratio sigma: body 2.06 % um / sqrt(W L) a segment, plus each contact head 6.3 % um^0.5 / sqrt(W)
    head = RHP_HEAD / (R_W - 0.001 + 0.1558)
    sh = 0.063 / math.sqrt(R_W - 0.001 + 0.1558) * head
    sb = 0.0206 / math.sqrt(R_W * R_L) * (rs - head)
    sratio = math.hypot(sh, sb) / rs / math.sqrt(nseg) / math.sqrt(2)
    s = HEADER
    s += text("ls_atten: compensated divider, rail -> att = rail / 2.\n"
              "R1 (rail-att) and R2 (att-vss) are res_high_po of one geometry and orientation, %d equal\n"
              "segments each (W = %.2f um, L = %.2f um, about %.0f Ohm a segment), %d in series in each\n"
              "of %d parallel strings: %.2f kOhm a resistor at nominal. The segments are placed\n"
              "alternately R1, R2 (RA1 RB1 RA2 RB2 ...). W L = %.0f um2 a resistor. The ratio sigma is\n"
              "%.3f %%: the body (2.06 %% um / sqrt(W L) a segment) alone gives %.3f %%, and each segment's\n"
              "contact head (about %.0f Ohm, 6.3 %% um^0.5 / sqrt(W)) adds to it; hence few, long\n"
              "segments in parallel strings (four short ones in series would give 0.19 %%).\n"
              "Rail current at 1.2 V: %.0f uA at nominal, 497 uA at ff_hot (res low), under 0.5 mA.\n"
              "C1 across R1 and C2 across R2, %d cap_mim_m3_1 units each, C1 = C2 = %.2f pF, so the\n"
              "divider is flat (R1 C1 = R2 C2): a rail step during hold moves att by half of it, and\n"
              "att never goes below 0. The main switch's channel charge divides evenly at turn-off when\n"
              "the two sides look alike over its edge (about 0.1 ns): C1 + C2 + att parasitics match\n"
              "CH + the buffer's input (0.6 to 0.7 pF, its pair's gate to n-well) + hold parasitics,\n"
              "about 2.8 pF a side. Four units a side (1.14 pF) would leave the hold side larger with\n"
              "the buffer on it (pedestal about -3 mV at 0.2 V in at ff_hot); five units match it, and\n"
              "they are 8 %% larger than the match so that the residue stays inside 1.5 mV at ff_hot.\n"
              "C0, %d units (%.1f pF) from rail to vss, holds the rail pin still over that edge. Without\n"
              "it C1 reaches ground only through the rail's source impedance, so behind 50 Ohm it counts\n"
              "only in part (residue near -2.8 mV at 0.2 V in), while a C1 = C2 sized for 50 Ohm would\n"
              "overshoot from a stiff rail (+3.5 mV). C0 and 50 Ohm make a 0.25 ns pole.\n"
              "Track-start settling with CH: tau = (R1 || R2)(C1 + C2 + CH) = %.1f ns at nominal by hand,\n"
              "without the buffer's input; blk_switch measures up to 4.91 ns at ss_hot (res and cap\n"
              "high), against the 5 ns target. R and C1 = C2 are set together: a smaller R would raise\n"
              "the rail current past 0.5 mA at ff_hot, and a larger C1 = C2 tau past 5 ns.\n"
              "All MIM top plates face att (C1, C2) or the rail (C0); C1's bottom plate (with its\n"
              "substrate parasitic) sits on the rail, which is driven, and C2's and C0's on vss:\n"
              "att sees no bottom-plate parasitic.\n"
              "Resistor bodies (B) on vss.\n"
              "Power-down: R2's strings end on foot, which MPD closes to vss while pd is low, so that\n"
              "the rail draws only leakage in power-down and att rises to the rail. MPD's gate is pd\n"
              "inverted by MPI and MNI, from vdd. MPD's on-resistance is part of R2: it lifts att by\n"
              "rail x Ron / (4 R) (R = R1 = R2), 0.34 mV per Ohm at 1.2 V and nominal R.\n%s"
              % (nseg, R_W, R_L, rs, R_S, R_P, rr / 1e3, nseg * R_W * R_L, sratio * 100,
                 sb / rs / math.sqrt(nseg) / math.sqrt(2) * 100, head,
                 1.2 / (2 * rr) * 1e6,
                 C_N, C_N * cu * 1e12, C0_N, C0_N * mim(C0_UNIT, C0_UNIT) * 1e12,
                 rr / 2 * (2 * C_N * cu + 2.3e-12) * 1e9, GEN), 0, -860, 0.3)
    s += pin("ipin", -420, "rail", 1) + pin("opin", -390, "att", 2) + pin("ipin", -360, "pd", 3)
    s += pin("iopin", -330, "vdd", 4) + pin("iopin", -300, "vss", 5)
    x = 200
    k = 0
    for j in range(1, R_P + 1):
        a_nodes = ["rail"] + ["r1s%dn%d" % (j, i) for i in range(1, R_S)] + ["att"]
        b_nodes = ["att"] + ["r2s%dn%d" % (j, i) for i in range(1, R_S)] + ["foot"]
        for i in range(R_S):
            k += 1
            s += res("RA%d" % k, x, -100, R_W, R_L, a_nodes[i], a_nodes[i + 1], "vss",
                     "RA%d: R1, string %d,\nsegment %d; %.2f x %.2f um" % (k, j, i + 1, R_W, R_L))
            x += 160
            s += res("RB%d" % k, x, -100, R_W, R_L, b_nodes[i], b_nodes[i + 1], "vss",
                     "RB%d: R2, string %d,\nsegment %d; %.2f x %.2f um" % (k, j, i + 1, R_W, R_L))
            x += 160
    x = 200
    for i in range(C_N):
        s += cap("CA%d" % (i + 1), x, 200, C_UNIT_W, C_UNIT_L, "att", "rail",
                 "CA%d: C1 unit, %.2f x %.2f um,\n%.0f fF, bottom on rail" % (i + 1, C_UNIT_W, C_UNIT_L, cu * 1e15))
        x += 160
        s += cap("CB%d" % (i + 1), x, 200, C_UNIT_W, C_UNIT_L, "att", "vss",
                 "CB%d: C2 unit, %.2f x %.2f um,\n%.0f fF, bottom on vss" % (i + 1, C_UNIT_W, C_UNIT_L, cu * 1e15))
        x += 160
    c0 = mim(C0_UNIT, C0_UNIT)
    x = 200
    for i in range(C0_N):
        s += cap("CR%d" % (i + 1), x, 480, C0_UNIT, C0_UNIT, "rail", "vss",
                 "CR%d: C0 unit, %.2f x %.2f um,\n%.0f fF, bottom on vss" % (i + 1, C0_UNIT, C0_UNIT, c0 * 1e15))
        x += 160
    x = 200
    s += nfet("MPD", x, 760, PD_W, PD_L, "foot", "enable", "vss", "vss",
              "MPD: R2's foot switch, %d fingers of %g um,\nL = %g. Sized by its Ron at ss_hot (1.62 V,\n"
              "105 C), its worst: about 3.1 Ohm, which lifts att\nby 0.6 mV at 1.2 V (1 mV allowed).\n"
              "Off, about 7 pA/um at ff_hot." % (PD_NF, PD_W / PD_NF, PD_L), nf=PD_NF)
    s += pfet("MPI", x + 300, 700, INV_WP, INV_L, 1, "enable", "pd", "vdd", "vdd",
              "MPI: pd inverter, L = %g\n(0.15 um leaks at ff_hot)" % INV_L)
    s += nfet("MNI", x + 300, 840, INV_WN, INV_L, "enable", "pd", "vss", "vss",
              "MNI: pd inverter")
    return s


def switch():
    s = HEADER
    s += text("ls_switch: NMOS sampling switch with a half-width NMOS dummy on the opposite phase.\n"
              "Main M: %d fingers of nfet_01v8, W = %g um, L = %g (%g um), drain att, source hold,\n"
              "gate phi_m, body vss. The width is set by dRon over 0.2 to 0.6 V at ss_cold (1.62 V, -20 C,\n"
              "Ron about 9 Ohm at 0.2 V and 28 Ohm at 0.6 V): dRon goes as 1/W, and 120 um gives 19 Ohm,\n"
              "under the 20 Ohm that THD allows. Standard Vt: off, it never sees Vgs above -0.2 V (the\n"
              "range starts at 0.2 V). With the buffer on hold, the hold node's net leakage at ff_hot\n"
              "and 105 C is 0.14 nA with these junction areas (blk_leak).\n"
              "Dummy Md: %d fingers of the same width (half the main's), drain and source both on hold,\n"
              "gate phi_d, which rises 0.3 to 2 ns after phi_m falls. The main switch turns off in the\n"
              "slow regime, and with equal capacitance on its two sides its channel charge splits in\n"
              "half; the dummy's channel (half the main's) and its two overlaps (one main overlap) take\n"
              "back the half that reaches hold and the main's gate feedthrough.\n"
              "Each finger is its own instance so that mismatch draws differ. Junction areas are the\n"
              "layout's: one row on shared diffusion, att | M | hold | D | hold | M | att ..., so each\n"
              "hold strip (%.2f um) is shared by a main and a dummy finger: %.1f um2 on hold in all.\n%s"
              % (SW_MAIN_N, SW_W, SW_L, SW_MAIN_N * SW_W, SW_DUMMY_N, SW_STRIP,
                 2 * SW_MAIN_N * strip(SW_STRIP, 2)[0], GEN), 0, -680, 0.3)
    s += pin("iopin", -360, "att", 1) + pin("iopin", -330, "hold", 2) + pin("ipin", -300, "phi_m", 3)
    s += pin("ipin", -270, "phi_d", 4) + pin("iopin", -240, "vss", 5)
    shared = strip(SW_STRIP, 2)
    for i in range(SW_MAIN_N):
        end = i in (0, SW_MAIN_N - 1)
        att_side = strip(SW_STRIP_END, 1) if end else shared
        s += nfet("MM%d" % (i + 1), 200 + 200 * i, -60, SW_W, SW_L, "att", "phi_m", "hold", "vss",
                  "MM%d: main finger %d of %d,\nW = %g, L = %g (least charge\nfor its Ron)%s"
                  % (i + 1, i + 1, SW_MAIN_N, SW_W, SW_L, ", at a row end" if end else ""),
                  areas=drawn_areas(att_side, shared))
    for i in range(SW_DUMMY_N):
        s += nfet("MD%d" % (i + 1), 200 + 200 * i, 240, SW_W, SW_L, "hold", "phi_d", "hold", "vss",
                  "MD%d: dummy finger %d of %d,\nW = %g, L = %g, S = D = hold\n(half the main's charge)" % (i + 1, i + 1, SW_DUMMY_N, SW_W, SW_L),
                  areas=drawn_areas(shared, shared))
    s += text("No estimated wire loads: the cell is drawn (layout/ls_switch.tcl), and its extracted\n"
              "netlist carries the wiring capacitance.", 1200, 140, 0.2)
    return s


def main():
    for name, fn in (("ls_switch", switch), ("ls_holdcap", holdcap), ("ls_atten", atten)):
        with open(os.path.join(HERE, name + ".sch"), "w") as f:
            f.write(fn())


if __name__ == "__main__":
    main()
