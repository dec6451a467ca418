"""Block decks of the model bench (benches/model_bench.py): the oscillator with its tanks and loads.

`osc_deck` writes one ngspice deck of the blocks that act on the tanks, each as its
transistor leaf from $SIGNOFF_NETLIST at the corner of $SIGNOFF_HEADER:
  bias_cgm (every bias), tail_dac and qosc, per tank a coil (centre tap at vdd), a cap_bank
  and the two clk_wire ladders with their lane loads, the injection pair and its DAC on the
  I tank with the pair's matched dummy on the Q tank (its ref inputs at vss, tail open, en
  on inj_en), and the tanks' loads as in analog/iresclk_top.spice: the oscillator chain's
  input cml_buf on I driving the chain's cml_div2 (its next stage; the divider's own outputs
  left to their wiring) and the buffer's dummy on Q driving a cml_div2 of its own (outputs
  open, as the top level's xqdumd), a peak_det on each tank, the monitor's two cml_buf. The
  monitor buffers' outputs are left to their own nodes: what a buffer drives reaches the
  tank only through its Miller capacitance. The peak detector's comparator (a gate at pk) is left out.
The bank's code nets are driven by kit tie cells (sg13g2_tiehi, sg13g2_tielo), as a logic
cell drives them and as benches/loop.py ties them in its free-running runs; the DACs' codes
(static, DC paths only) are tied to the rails.
The incoming clock is differential, 0.55 to 1.05 V each side (250 mV peak about 0.8 V), 25 ps
20-80 % edges, behind 50 ohm on each side, as a PWL written here: held at its common mode
(0.8 V both sides: the injection pair balanced, no injection) until it starts, then
phase-continuous through every frequency change (iresclk specification, section Checks);
a phase step is a short segment of a higher frequency (benches/compare.py, judged_clock). The
free-running runs (injection gated) take the bank bench's clock of sines instead
(sine_clock_lines), which sets no breakpoints. The noise deck adds a 0 V source in the
injection DAC's tail line and an AC current source into icore (noise_deck).
Instances are written from each subcircuit's own port list by port name, so a block that
gains a port (a bias output) still fits: a port with no net of the deck gets a net of its own.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np

import spice

F_REF = 7.0e9
EDGE = 25e-12 / 0.6          # 0-100 % time of a 25 ps 20-80 % edge
V_LO, V_HI, V_CM = 0.55, 1.05, 0.8
STEPS_PER_CYCLE = 50


subckt_ports = spice.subckt_ports   # port names of `.subckt name ...` in a netlist


def instance(netlist_text: str, inst: str, cell: str, nets: dict[str, str]) -> str:
    """An instance line of cell with its ports mapped by name; unmapped ports get
    private nets inst_port. Every name in nets must be a port of the cell."""
    ports = subckt_ports(netlist_text, cell)
    extra = set(nets) - set(ports)
    if extra:
        raise spice.SimulationError(f"{cell} has no ports {sorted(extra)} (ports: {ports})")
    return f"{inst} " + " ".join(nets.get(p, f"{inst}_{p}") for p in ports) + f" {cell}"


def code_nets(code: int, width: int) -> list[str]:
    if not 0 <= code < 2 ** width:
        raise spice.SimulationError(f"code {code} does not fit in {width} bits")
    return ["vdd" if (code >> i) & 1 else "0" for i in range(width)]


def clock_edges(segments, t_on: float, t_stop: float) -> list[float]:
    """Crossing times of the incoming clock's p side: rising at whole turns of its phase,
    falling at half turns, from t_on (phase 0) to t_stop. segments: [(t_from, f_hz), ...]
    with t_from increasing; the phase is continuous through each change of frequency."""
    seg = sorted(segments)
    if not seg or seg[0][0] > t_on + 1e-15:
        raise spice.SimulationError("the first frequency segment must start by the clock's start")
    if any(f <= 0 for _, f in seg):
        raise spice.SimulationError("frequencies must be positive")
    edges, t, ph = [], t_on, 0.0            # ph in half turns
    k = 0                                   # the next edge: half turn k (0: at t_on)
    bounds = [max(s[0], t_on) for s in seg[1:]] + [t_stop]
    for (t0, f), t_end in zip(seg, bounds):
        if t_end <= t:
            continue
        while True:
            tk = t + (k - ph) / (2 * f)
            if tk > t_end:
                break
            edges.append(tk)
            k += 1
        ph += (t_end - t) * 2 * f
        t = t_end
    return edges


def clock_pwl(segments, t_on: float, t_stop: float) -> tuple[str, str, list[float]]:
    """PWL values of the p and n sources: at V_CM until t_on, then edges of EDGE (0-100 %)
    centred on the crossings of clock_edges (the first rises from V_CM by half an edge)."""
    cross = clock_edges(segments, t_on, t_stop)
    if not cross:
        raise spice.SimulationError("the clock has no edge before the end of the run")
    pts_p = [(0.0, V_CM), (t_on, V_CM)]
    for i, tc in enumerate(cross):
        rise = i % 2 == 0
        lo_t, hi_t = tc - EDGE / 2, tc + EDGE / 2
        if i == 0:
            pts_p.append((hi_t, V_HI))
            continue
        pts_p += [(lo_t, V_LO if rise else V_HI), (hi_t, V_HI if rise else V_LO)]
    pts_p.append((t_stop + 1e-12, pts_p[-1][1]))
    clean = [pts_p[0]]
    for t, v in pts_p[1:]:
        if t <= clean[-1][0]:
            t = clean[-1][0] + 1e-15
        clean.append((t, v))

    def text(pts):
        return " ".join(f"{t:.6e} {v:.4f}" for t, v in pts)

    pts_n = [(t, 2 * V_CM - v) for t, v in clean]
    return text(clean), text(pts_n), cross


def sine_clock_lines(f: float = F_REF) -> list[str]:
    """The incoming clock at f as the bank bench's free-running runs feed it
    (benches/bank.py, clock_sines: the specification's trapezoid to its 5th harmonic, 24.5 ps
    20-80 % edges, no corners and so no breakpoints), each side a series string of SIN
    sources from ground to src_p / src_n (the 50 ohm are the deck's)."""
    import bank as bank_bench
    # bank.clock_lines less its 50 ohm (rsrc_p, rsrc_n), which osc_lines and loop.deck add
    lines = [ln for ln in bank_bench.clock_lines(f) if not ln.lower().startswith("rsrc_")]
    if len(lines) != 2 * len(bank_bench.CLOCK_HARMONICS):
        raise spice.SimulationError(f"the bank bench's clock gave {len(lines)} source lines")
    return lines


def osc_lines(workdir: Path, *, bank_code: int, amp_code: int, inj_code: int, inj_en: int,
              t_stop: float, segments=((0.0, F_REF),), t_clock: float | str | None = None,
              amp_steps=(), extra: str = "", inj_tail_probe: bool = False) -> list[str]:
    """The oscillator deck's circuit lines (see the module's text). t_clock: when the clock
    starts (None: it stays at its common mode; "sines": sine_clock_lines at F_REF from time
    0, for the free-running runs, injection gated, as the bank bench's). amp_steps: [(t, code)]: the amplitude code's
    bits switch to another code at t through 20 ps ramps (the bits are then PWL sources at
    the rails). inj_tail_probe: the injection DAC's tail reaches the pair through a 0 V
    source vmt (its current i(vmt), the DAC's sink current, for the noise deck)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    hdr = spice.header_path(workdir)
    cells = spice.netlist_path(workdir)
    text = cells.read_text()
    lines = ["* model bench: the oscillator with its tanks and loads (benches/model_decks.py)",
             f".include {hdr}", f".include {spice.STDCELL_SPICE}", f".include {cells}",
             "vdd vdd 0 {vdd}"]
    # amplitude code: rails, or PWL bits that step
    if amp_steps:
        for i in range(6):
            pts = [(0.0, (amp_code >> i) & 1)]
            for ts, c in amp_steps:
                prev = pts[-1][1]
                new = (c >> i) & 1
                pts += [(ts, prev), (ts + 20e-12, new)]
            lines.append(f"va{i} a{i} 0 pwl(" + " ".join(f"{t:.6e} {{{v}*vdd}}" for t, v in pts)
                         + ")")
        a_nets = [f"a{i}" for i in range(6)]
    else:
        a_nets = code_nets(amp_code, 6)
    # the bank's code nets through kit tie cells, as a logic cell drives them (the nets reach
    # the switches' gates, which the tank's swing couples to: a rail would AC-ground them)
    b_nets = [f"b{i}" for i in range(5)]
    lines += [f"xtie_b{i} b{i} vdd 0 {'sg13g2_tiehi' if (bank_code >> i) & 1 else 'sg13g2_tielo'}"
              for i in range(5)]
    if not 0 <= bank_code < 32:
        raise spice.SimulationError(f"bank code {bank_code} does not fit in 5 bits")
    g_nets = code_nets(inj_code, 6)
    en = "vdd" if inj_en else "0"
    bias = {"en": "vdd", "ib_osc": "ib_osc", "ib_inj": "ib_inj", "ib_pk": "ib_pk",
            "ib_mon": "ib_mon", "vref_pk": "vref_pk", "vdd": "vdd", "vss": "0"}
    bias_ports = subckt_ports(text, "bias_cgm")
    # the chains' CML bias: ib_cml, or ib_cmlo (the oscillator chain and its dummy) once split
    bias["ib_cmlo" if "ib_cmlo" in bias_ports else "ib_cml"] = "ib_cml"
    inst = [
        instance(text, "xbias", "bias_cgm", bias),
        instance(text, "xtdac", "tail_dac", dict(zip([f"a{i}" for i in range(6)], a_nets),
                                                 ibias="ib_osc", icore="icore", icpl="icpl",
                                                 vdd="vdd", vss="0")),
        instance(text, "xosc", "qosc", dict(i_p="i_p", i_n="i_n", q_p="q_p", q_n="q_n",
                                           icore="icore", icpl="icpl", vdd="vdd", vss="0")),
    ]
    for t in ("i", "q"):
        p, n = f"{t}_p", f"{t}_n"
        inst.append(instance(text, f"xl{t}", "coil", dict(p=p, n=n, ct="vdd", vss="0")))
        inst.append(instance(text, f"xb{t}", "cap_bank", dict(
            p=p, n=n, **{f"d{i}": b_nets[i] for i in range(5)}, vdd="vdd", vss="0")))
        for side, node in (("p", p), ("n", n)):
            inst.append(instance(text, f"xw{t}{side}", "clk_wire", dict(drv=node, vss="0")))
        inst.append(instance(text, f"xpk{t}", "peak_det", dict(in_p=p, in_n=n, pk=f"pk{t}",
                                                              ib="ib_pk", vdd="vdd", vss="0")))
        inst.append(instance(text, f"xcb{t}", "cml_buf", dict(
            in_p=p, in_n=n, out_p=f"cb{t}_p", out_n=f"cb{t}_n", ibias="ib_cml", vdd="vdd",
            vss="0")))
        inst.append(instance(text, f"xmb{t}", "cml_buf", dict(in_p=p, in_n=n, ibias="ib_mon",
                                                             vdd="vdd", vss="0"))
                    + spice.monitor_buffer_params())
    # the injection path as analog/iresclk_top.spice has it in the base mode (qinj low): the
    # split ref_ppf on the pins, the I pair driven by its ppf_buf from the pins' clock, the Q
    # buffer off and the Q pair (its out_p on q_n) gated with its own inj_dac
    inst.append(instance(text, "xppf", "ref_ppf", dict(in_p="ref_p", in_n="ref_n", i_p="ppi_p",
                                                      i_n="ppi_n", q_p="ppq_p", q_n="ppq_n",
                                                      vss="0")))
    # base mode: the I buffer on the pins' clock (alt side), its tail switch on inj_en (as the
    # top's); the Q buffer off, its tail switch on qen (low in the base mode)
    inst.append(instance(text, "xpbi", "ppf_buf", dict(
        in_p="ppi_p", in_n="ppi_n", alt_p="ref_p", alt_n="ref_n", out_p="inji_p",
        out_n="inji_n", in_off="vdd", alt_off="0", en=en, ibias="ib_cml", vdd="vdd", vss="0")))
    inst.append(instance(text, "xpbq", "ppf_buf", dict(
        in_p="ppq_p", in_n="ppq_n", alt_p="0", alt_n="0", out_p="injq_p", out_n="injq_n",
        in_off="vdd", alt_off="vdd", en="0", ibias="ib_cml", vdd="vdd", vss="0")))
    inj = dict(ref_p="inji_p", ref_n="inji_n", out_p="i_p", out_n="i_n", tail="inj_tail",
               en=en, vdd="vdd", vss="0")
    inst.append(instance(text, "xinj", "inj_pair", inj))
    inst.append(instance(text, "xinjq", "inj_pair", dict(
        inj, ref_p="injq_p", ref_n="injq_n", out_p="q_n", out_n="q_p", tail="injq_tail", en="0")))
    inst.append(instance(text, "xidacq", "inj_dac", dict(
        **{f"g{i}": g_nets[i] for i in range(6)}, en="0", ibias="ib_inj", tail="injq_tail",
        vdd="vdd", vss="0")))
    # the chain's input buffer on I drives the chain's cml_div2 (osc_chain), its next stage;
    # its dummy on Q drives a cml_div2 with open outputs (analog/iresclk_top.spice xqdumd), so
    # that both tanks see the same buffer input admittance
    inst.append(instance(text, "xcdiv", "cml_div2", dict(
        clk_p="cbi_p", clk_n="cbi_n", ibias="ib_cml", vdd="vdd", vss="0")))
    inst.append(instance(text, "xcdivq", "cml_div2", dict(
        clk_p="cbq_p", clk_n="cbq_n", ibias="ib_cml", vdd="vdd", vss="0")))
    inst.append(instance(text, "xidac", "inj_dac", dict(
        **{f"g{i}": g_nets[i] for i in range(6)}, en=en, ibias="ib_inj",
        tail="inj_tail_d" if inj_tail_probe else "inj_tail", vdd="vdd", vss="0")))
    if inj_tail_probe:
        inst.append("vmt inj_tail inj_tail_d dc 0")
    lines += inst
    if t_clock is None:
        lines += [f"vref_p src_p 0 {V_CM}", f"vref_n src_n 0 {V_CM}"]
    elif t_clock == "sines":
        lines += sine_clock_lines()
    else:
        pp, pn, _ = clock_pwl(segments, t_clock, t_stop)
        lines += [f"vref_p src_p 0 pwl({pp})", f"vref_n src_n 0 pwl({pn})"]
    # the source's own 50 ohm: the bench's, not the IP's, so left out of the noise
    lines += ["rsrc_p src_p ref_p 50 noisy=0", "rsrc_n src_n ref_n 50 noisy=0", extra]
    return lines


def osc_deck(workdir: Path, *, t_stop: float,
             saves=("v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)"), ic: dict | None = None,
             wrfile: str = "wave.txt", **circuit) -> str:
    """A transient of the oscillator deck, trap at STEPS_PER_CYCLE steps a 7 GHz cycle,
    the saved vectors written to wrfile."""
    lines = osc_lines(workdir, t_stop=t_stop, **circuit)
    tstep = 1.0 / F_REF / STEPS_PER_CYCLE
    if ic:
        lines.append(".ic " + " ".join(f"v({k})={v}" for k, v in ic.items()))
    lines += [".options method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5 klu",
              f".tran {tstep:.4e} {t_stop:.6e} 0 {tstep:.4e}",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              "save " + " ".join(saves), "run",
              f"wrdata {wrfile} " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# nodes of the noise deck: held by a voltage source (the tank ports, AC-shorted, whose
# currents are the Norton noise currents) or through a large inductance (DC only: the
# coupling pairs' delayed gates and the peak detectors' hold nodes keep the values they have
# in the cycle, free at the noise frequencies)
PORT_NODES = ("i_p", "i_n", "q_p", "q_n")
SOFT_NODES = ("xosc.di_p", "xosc.di_n", "xosc.dq_p", "xosc.dq_n", "pki", "pkq")
L_HOLD = 1e3            # H: 63 Mohm at 10 kHz


def noise_deck(workdir: Path, bias_points: list[dict], f0: float, low_f=(1e4, 1e9),
               **circuit) -> str:
    """.noise at each bias point of the cycle (the default solver: KLU breaks .noise).

    bias_points: one dict a point, node -> voltage, for PORT_NODES and SOFT_NODES. For each
    point the deck runs op, then .noise of the I port's differential Norton current
    (v(outi) = (i(vh_i_p) - i(vh_i_n)) / 2 in V per A) from low_f[0] to low_f[1] (a point a
    decade) and at f0 (two points, so that every analysis makes its two plots, the spectra
    and the integral), then the same for the Q port; each spectrum with every device's
    contribution goes to nz_<k>_<port>_<band>.txt. Then an AC run at AC_F of a 1 A current
    into icore (the tail DAC's gate node, which both tanks' tails share; the source iacc,
    0 A outside this run): the two ports' Norton currents, real parts, to ac_<k>.txt.
    At the first point also: the injection DAC's sink current i(vmt) (nz_0_t_lf.txt, its
    noise from low_f[0] to low_f[1]; tail_dc.txt, its value)."""
    lines = osc_lines(workdir, t_stop=1e-9, inj_tail_probe=True, **circuit)
    first = bias_points[0]
    for node in PORT_NODES:
        lines.append(f"vh_{node} {node} 0 dc {first[node]:.6f}")
    for node in SOFT_NODES:
        tag = node.replace(".", "_")
        lines += [f"lh_{tag} {node} hs_{tag} {L_HOLD:g}", f"vh_{tag} hs_{tag} 0 dc {first[node]:.6f}"]
    lines += ["hi_p outi mi vh_i_p 0.5", "hi_n mi 0 vh_i_n -0.5",
              "hq_p outq mq vh_q_p 0.5", "hq_n mq 0 vh_q_n -0.5",
              "ht outt 0 vmt 1", "iacc 0 icore dc 0 ac 0",
              "vdum dum 0 dc 0 ac 1", "rdum dum 0 1k noisy=0",
              ".options reltol=1e-4 abstol=1e-12 vntol=1e-7",
              ".control", "set wr_vecnames", "option numdgt=9"]
    for k, bp in enumerate(bias_points):
        for node in PORT_NODES:
            lines.append(f"alter vh_{node} = {bp[node]:.6f}")
        for node in SOFT_NODES:
            lines.append(f"alter vh_{node.replace('.', '_')} = {bp[node]:.6f}")
        lines.append("op")
        if k == 0:
            lines.append("print vmt#branch > tail_dc.txt")
        ports = ("i", "q", "t") if k == 0 else ("i", "q")
        for port in ports:
            bands = (("lf", f"dec 1 {low_f[0]:g} {low_f[1]:g} 1"),
                     ("f0", f"lin 2 {f0:.6e} {f0 * 1.0001:.6e} 1"))
            for band, spec in bands[:1] if port == "t" else bands:
                # the spectra are plot noise1 once the plots before are destroyed
                lines += [f"noise v(out{port}) vdum {spec}", "setplot noise1",
                          f"wrdata nz_{k}_{port}_{band}.txt all", "destroy all"]
        lines += ["alter @iacc[acmag]=1", f"ac lin 1 {AC_F:g} {AC_F:g}",
                  "let gi_ = real(v(outi))", "let gq_ = real(v(outq))",
                  f"wrdata ac_{k}.txt gi_ gq_", "destroy all", "alter @iacc[acmag]=0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


AC_F = 1e5              # Hz: the AC run's frequency (the transfers' sign at low offsets)


def read_ac_signs(path: Path) -> tuple[float, float]:
    """An ac_<k>.txt of noise_deck: the I and Q ports' Norton currents (A per A into icore)."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path}: no AC output")
    lines = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) != 2 or lines[0] != ["frequency", "gi_", "frequency", "gq_"] or len(lines[1]) != 4:
        raise spice.SimulationError(f"{path}: not the AC run's two transfers")
    try:
        gi, gq = float(lines[1][1]), float(lines[1][3])
    except ValueError as exc:
        raise spice.SimulationError(f"{path}: a value does not parse ({exc})") from exc
    if not (math.isfinite(gi) and math.isfinite(gq)) or gi == 0.0 or gq == 0.0:
        raise spice.SimulationError(f"{path}: a transfer is zero or not finite")
    return gi, gq


def read_tail_dc(path: Path) -> float:
    """tail_dc.txt of noise_deck: the injection DAC's sink current (A), which must be positive."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path}: no operating point of the injection tail")
    m = re.search(r"vmt#branch\s*=\s*([-+0-9.eE]+)", path.read_text())
    if not m:
        raise spice.SimulationError(f"{path}: holds no vmt#branch")
    i = float(m.group(1))
    if not i > 0:
        raise spice.SimulationError(f"{path}: the injection DAC sinks {i:.4g} A: not running")
    return i


def read_noise(path: Path) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """A wrdata file of a noise1 plot: (frequencies, {device: A/rtHz}) for every device's
    total (each name's components, NAME_xxx or 'NAME xxx', are left out)."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path}: no noise output")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise spice.SimulationError(f"{path}: holds no spectrum")
    tok = lines[0].split()
    names, i = [], 0
    while i < len(tok):
        if tok[i] != "frequency" or i + 1 >= len(tok):
            raise spice.SimulationError(f"{path}: header does not parse at token {i}")
        name = [tok[i + 1]]
        i += 2
        while i < len(tok) and tok[i] != "frequency":
            name.append(tok[i])
            i += 1
        names.append(" ".join(name))
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()])
    except ValueError as exc:
        raise spice.SimulationError(f"{path}: a value does not parse ({exc})") from exc
    if data.ndim != 2 or data.shape[1] != 2 * len(names):
        raise spice.SimulationError(f"{path}: {len(names)} names for {data.shape} values")
    freq = data[:, 0]
    vec = {n: data[:, 2 * j + 1] for j, n in enumerate(names)}
    onoise = [n for n in names if n.startswith("onoise_") and n != "onoise_spectrum"]
    names_set = set(onoise)
    totals = {}
    for n in onoise:
        # a component is NAME_xxx or 'NAME xxx' of another name: cut at each '_' and ' '
        cuts = [i for i, ch in enumerate(n) if ch in "_ " and i > len("onoise_")]
        if any(n[:i] in names_set for i in cuts):
            continue
        totals[n[len("onoise_"):]] = vec[n]
    if "onoise_spectrum" not in vec:
        raise spice.SimulationError(f"{path}: no onoise_spectrum")
    totals["_total"] = vec["onoise_spectrum"]
    return freq, totals
