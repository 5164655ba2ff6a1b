"""Device stress of gain2 at a held overload (bench overload_stress, design review N11).

Reads, from the run's folder ($SIGNOFF_DIR):
  overload_stress.net          ngspice's expanded netlist (`listing expand`), for the devices
  overload_stress_85.data      wrdata tables of the two transients (85 C, -40 C): time, the
  overload_stress_m40.data     window code `win`, and every net of gain2

Every MOS under the instance xg2 is read: an OSDI device (n.) whose model is the kit's
sg13g2_lv_nmos_psp or sg13g2_lv_pmos_psp. Its terminals are taken from the expanded line (d g s b,
flattened node names), so nothing about gain2's structure is written here. A device line under xg2
that is neither a known MOS nor a known passive (kit rppd, capacitor, resistor), a terminal node
missing from a table, a nan, or a window with no points is an error: the script exits non-zero and
prints no figure.

Per device, at every point where it conducts (the larger of its type-signed gate-to-source and
gate-to-drain voltages, Vgs/Vgd for NMOS, Vsg/Vdg for PMOS, above ON_V): the largest gate-to-channel
voltage (that larger of the two) and the largest |Vds|. The stress of a device is the larger of the
two; the limit is VDD + 0.1 V (architecture). Window codes (from the deck): 1 and 2 the held
+1.2 FS and -1.2 FS cycles, 3 the step between them, +10 on each polarity's last A and B cycles.

Figures ("name = number"): per temperature (suffix _85, _m40) stress_gc_max_v, stress_vds_max_v,
stress_margin_mv, stress_margin_last_mv (each polarity's last A and B cycles only),
stress_step_margin_mv (the step's cycles); overall stress_gc_max_v, stress_vds_max_v,
stress_margin_mv (the row), n_mos. The device, the nodes and the time that set each worst, and the
ten most stressed devices, are printed as text lines.
"""

import math
import os
import re
import sys

ON_V = 0.1
LIMIT_OVER_VDD = 0.1
TOP = "xg2."
TEMPS = (("85", "overload_stress_85.data"), ("m40", "overload_stress_m40.data"))
NETLIST = "overload_stress.net"
# Device letters under xg2 that are not MOS and carry no stress figure here.
PASSIVE_LETTERS = ("c", "r")
PASSIVE_OSDI_MODELS = ("res_rppd",)

LINE_RE = re.compile(r"^\s*\d+\s*:\s*(\S+)\s+(.*)$")
# the listing's last line: without it the file was cut short and devices could be missing unseen
END_RE = re.compile(r"^\s*\d+\s*:\s*\.end\s*$", re.IGNORECASE)
# v(vdd) in a table may leave SIGNOFF_VDD by this much (the supply comes straight from a source)
VDD_TOL = 0.01


class StressError(Exception):
    """The run can't give the bench's figures."""


def read_devices(path, top=TOP):
    """MOS under `top` as a list of (name, polarity +1/-1, d, g, s), from ngspice's listing."""
    if not os.path.isfile(path):
        raise StressError(f"no expanded netlist at {path}")
    mos = []
    seen = set()
    ended = False
    with open(path) as f:
        for raw in f:
            if END_RE.match(raw):
                ended = True
                continue
            m = LINE_RE.match(raw)
            if not m:
                continue
            name, rest = m.group(1).lower(), m.group(2).split()
            if "." not in name:
                continue
            letter, path_ = name.split(".", 1)
            if not path_.startswith(top):
                continue
            if name in seen:
                raise StressError(f"{name} appears twice in the listing")
            seen.add(name)
            if letter in PASSIVE_LETTERS:
                continue
            if letter == "n":
                # the model: the first word INSTANCE:MODEL (ngspice's per-instance copy)
                k = next((i for i, w in enumerate(rest) if ":" in w and "=" not in w), None)
                if k is None:
                    raise StressError(f"{name}: no model on its line")
                model = rest[k].split(":")[-1].lower()
                if model in PASSIVE_OSDI_MODELS:
                    continue
                if model.endswith("nmos_psp"):
                    pol = 1
                elif model.endswith("pmos_psp"):
                    pol = -1
                else:
                    raise StressError(f"{name}: model {model} is neither the kit's MOS "
                                      "nor a known passive")
                if k != 4:
                    raise StressError(f"{name}: {k} terminals, a MOS has four")
                d, g, s = rest[0].lower(), rest[1].lower(), rest[2].lower()
                mos.append((name, pol, d, g, s))
                continue
            raise StressError(f"{name}: a device of kind '{letter}' under {top} "
                              "that this bench can't read")
    if not ended:
        raise StressError(f"{path}: no '.end' line: the listing is cut short, "
                          "devices may be missing")
    if not mos:
        raise StressError(f"no MOS under {top} in {path}")
    return mos


def read_table(path):
    """Columns of a wrdata table with a header line, as {lower-case name: list of floats}."""
    if not os.path.isfile(path):
        raise StressError(f"no waveform table at {path}")
    with open(path) as f:
        header = f.readline().split()
        names = [n.lower() for n in header]
        if not names or names[0] != "time" or len(set(names)) != len(names):
            raise StressError(f"{path}: header is not 'time' followed by distinct vector names")
        cols = [[] for _ in names]
        for i, ln in enumerate(f, start=2):
            parts = ln.split()
            if not parts:
                continue
            if len(parts) != len(names):
                raise StressError(f"{path}:{i}: {len(parts)} fields, header has {len(names)}")
            for c, p in zip(cols, parts):
                try:
                    v = float(p)
                except ValueError:
                    raise StressError(f"{path}:{i}: '{p}' is not a number") from None
                if math.isnan(v) or math.isinf(v):
                    raise StressError(f"{path}:{i}: nan or inf")
                c.append(v)
    if len(cols[0]) < 3:
        raise StressError(f"{path}: fewer than three rows of data")
    t = cols[0]
    if any(b < a for a, b in zip(t, t[1:])):
        raise StressError(f"{path}: time runs backwards")
    return dict(zip(names, cols))


def node_wave(cols, node, n):
    if node == "0":
        return [0.0] * n
    key = f"v({node})"
    if key not in cols:
        raise StressError(f"node {node} is not in the table "
                          f"(add v({node}) to the deck's .save and wrdata)")
    return cols[key]


def device_stress(cols, dev):
    """Per window class ('held', 'last', 'step'): (gc, t, channel node) and (vds, t) maxima."""
    name, pol, d, g, s = dev
    t = cols["time"]
    win = cols["win"]
    n = len(t)
    vd, vg, vs = node_wave(cols, d, n), node_wave(cols, g, n), node_wave(cols, s, n)
    out = {k: {"gc": (-1.0, None, None), "vds": (-1.0, None)} for k in ("held", "last", "step")}
    for i in range(n):
        w = int(round(win[i]))
        base = w % 10
        if base == 0:
            continue
        e1 = pol * (vg[i] - vs[i])
        e2 = pol * (vg[i] - vd[i])
        gc = e1 if e1 >= e2 else e2
        if gc <= ON_V:
            continue
        vds = abs(vd[i] - vs[i])
        keys = ("step",) if base == 3 else (("held", "last") if w >= 10 else ("held",))
        for k in keys:
            r = out[k]
            if gc > r["gc"][0]:
                r["gc"] = (gc, t[i], s if e1 >= e2 else d)
            if vds > r["vds"][0]:
                r["vds"] = (vds, t[i])
    return out


def analyse(cols, devices, vdd):
    """Worst figures of one transient and the devices that set them."""
    wins = [int(round(w)) for w in cols["win"]]
    for code, what in ((1, "held +1.2 FS"), (2, "held -1.2 FS"), (3, "step")):
        if not any(w % 10 == code for w in wins):
            raise StressError(f"window {what} has no points")
    if not any(w >= 10 for w in wins):
        raise StressError("the last-cycle windows have no points")
    limit = vdd + LIMIT_OVER_VDD
    per = []
    for dev in devices:
        per.append((dev, device_stress(cols, dev)))
    res = {}
    for k in ("held", "last", "step"):
        gc_w = max(per, key=lambda p: p[1][k]["gc"][0])
        vds_w = max(per, key=lambda p: p[1][k]["vds"][0])
        gc = gc_w[1][k]["gc"][0]
        vds = vds_w[1][k]["vds"][0]
        if gc < 0 or vds < 0:
            # not one device conducts anywhere in the window: a dead run, not a stress-free one
            raise StressError(f"no MOS conducts in the {k} window")
        res[k] = {
            "gc": gc, "gc_dev": gc_w[0], "gc_at": gc_w[1][k]["gc"],
            "vds": vds, "vds_dev": vds_w[0], "vds_at": vds_w[1][k]["vds"],
            "margin_mv": 1000.0 * (limit - max(gc, vds)),
        }
    ranked = sorted(per, key=lambda p: -max(p[1]["held"]["gc"][0], p[1]["held"]["vds"][0]))
    res["ranked"] = ranked
    return res


def describe(dev, what, at):
    name, pol, d, g, s = dev
    kind = "nmos" if pol > 0 else "pmos"
    if what == "gc":
        val, t, ch = at
        return (f"{name} ({kind}): gate-to-channel {val:.4f} V, gate {g} to {ch} "
                f"at {t * 1e6:.4f} us")
    val, t = at
    return f"{name} ({kind}): |Vds| {val:.4f} V, drain {d}, source {s} at {t * 1e6:.4f} us"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    run_dir = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    vdd_text = os.environ.get("SIGNOFF_VDD")
    if vdd_text is None:
        raise StressError("SIGNOFF_VDD is not set: the limit is VDD + 0.1 V")
    try:
        vdd = float(vdd_text)
    except ValueError:
        raise StressError(f"SIGNOFF_VDD '{vdd_text}' is not a number") from None
    devices = read_devices(os.path.join(run_dir, NETLIST))
    # Every input is read and judged before anything is printed: a failure prints no figure.
    results = []
    for suffix, fname in TEMPS:
        cols = read_table(os.path.join(run_dir, fname))
        if "win" not in cols:
            raise StressError(f"{fname}: no window column 'win'")
        vt = node_wave(cols, "vdd", len(cols["time"]))
        if max(abs(v - vdd) for v in vt) > VDD_TOL:
            raise StressError(f"{fname}: v(vdd) leaves SIGNOFF_VDD = {vdd} V by more than "
                              f"{VDD_TOL * 1000:.0f} mV: the table is not this corner's run")
        try:
            results.append((suffix, analyse(cols, devices, vdd)))
        except StressError as exc:
            raise StressError(f"{fname}: {exc}") from None
    figures = {}
    worst = None
    for suffix, res in results:
        h = res["held"]
        print(f"stress {suffix}: worst gate-to-channel {describe(h['gc_dev'], 'gc', h['gc_at'])}")
        print(f"stress {suffix}: worst |Vds| {describe(h['vds_dev'], 'vds', h['vds_at'])}")
        s = res["step"]
        print(f"stress {suffix} (step): worst gate-to-channel "
              f"{describe(s['gc_dev'], 'gc', s['gc_at'])}")
        print(f"stress {suffix} (step): worst |Vds| {describe(s['vds_dev'], 'vds', s['vds_at'])}")
        for dev, st in res["ranked"][:10]:
            print(f"stress {suffix} top: {dev[0]} gc {st['held']['gc'][0]:.4f} V "
                  f"vds {st['held']['vds'][0]:.4f} V (last cycles {st['last']['gc'][0]:.4f} / "
                  f"{st['last']['vds'][0]:.4f} V)")
        figures[f"stress_gc_max_v_{suffix}"] = h["gc"]
        figures[f"stress_vds_max_v_{suffix}"] = h["vds"]
        figures[f"stress_margin_mv_{suffix}"] = h["margin_mv"]
        figures[f"stress_margin_last_mv_{suffix}"] = res["last"]["margin_mv"]
        figures[f"stress_step_margin_mv_{suffix}"] = s["margin_mv"]
        if worst is None or h["margin_mv"] < worst[0]["margin_mv"]:
            worst = (h, suffix)
    h, suffix = worst
    if h["gc"] >= h["vds"]:
        print(f"stress: the margin is set at {suffix} by {describe(h['gc_dev'], 'gc', h['gc_at'])}")
    else:
        print(f"stress: the margin is set at {suffix} by "
              f"{describe(h['vds_dev'], 'vds', h['vds_at'])}")
    figures["stress_gc_max_v"] = max(figures[f"stress_gc_max_v_{s}"] for s, _ in TEMPS)
    figures["stress_vds_max_v"] = max(figures[f"stress_vds_max_v_{s}"] for s, _ in TEMPS)
    figures["stress_margin_mv"] = h["margin_mv"]
    figures["n_mos"] = len(devices)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StressError, ValueError) as exc:
        print(f"stress: {exc}", file=sys.stderr)
        sys.exit(1)
