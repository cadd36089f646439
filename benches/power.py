"""power bench: average power of the transistors and the controller over 32 normal conversions.

One transistor transient of the whole converter (TEST = 00) with a -2 dBFS sine near 8 kHz: after
DVALID rises, the power delivered by each supply (VDDA, VDDC, VDDD) and by each bench reference
(VREFP, VCM, VCMT) is averaged over the next 32 conversions. The clock and the logic inputs are bench
sources driving only bridges and are not counted (the specification excludes clock generation). A
reference that absorbs charge on average is counted as zero, never subtracted. The controller's power
is the routed controller's: its place and route (flow/ctrl_pnr.sh: Yosys, ORFS, OpenRCX at typical)
runs in this bench's folder beside the transient, and flow/ctrl_power.sh replays this same run's reset
and comparator decisions (one line a clock period) on the routed netlist with its parasitics and
gives OpenSTA's report_power at typical. The synthesised netlist (no wires) goes through the same
stimulus: its figure is printed beside (ctrl_synth_uw) and its outputs must equal the routed one's
at every clock edge. Prints power_uw (the row's figure) and its parts.
"""
import os
import signal
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import readout as ro  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
N_CONV = 32
SOURCES = ["vdda", "vddc", "vddd", "vrefp", "vcm", "vcmt"]


def deck(vdd, vref):
    conv = open(os.path.join(ROOT, "benches", "converter.inc")).read()
    conv = conv.replace("$ROOT", ROOT).replace(".include cells/nova_hush.spice",
                                               f".include {ROOT}/cells/nova_hush.spice")
    amp = 10 ** (-2 / 20) * vref            # -2 dBFS of the +-vref differential full scale, peak
    tck = 1 / 4.096e6
    t_rel = 3e-6 + tck / 4
    t_stop = t_rel + (14 + N_CONV + 2) * 8 * tck
    saves = " ".join([f"i({s})" for s in SOURCES] + [f"v({s})" for s in SOURCES]
                     + ["v(rstn)", "v(comp)", "v(clk)", "v(dvalid)", "v(c_sto1)"])
    return f"""nova-hush power: -2 dBFS sine near 8 kHz, TEST = 00
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
{conv}
.param tck = {tck}
VDDA vdda 0 {{vdd}}
VDDC vddc 0 {{vdd}}
VDDD vddd 0 {{vdd}}
VREFP vrefp 0 {{vref}}
VCM vcm 0 0.5
VCMT vcmt 0 0.3
VINP vinps 0 sin(0.5 {amp / 2} 8e3 {t_rel})
VINN vinns 0 sin(0.5 {-amp / 2} 8e3 {t_rel})
RINP vinps vinp 100
RINN vinns vinn 100
VCLK clk 0 pulse(0 {{vdd}} {t_rel - 1e-6} 1n 1n {{tck/2 - 1n}} {{tck}})
VRST rstn 0 pwl(0 0 {t_rel} 0 {t_rel + 1e-10} {{vdd}})
VT1 test1 0 0
VT0 test0 0 0
VTR4 trim4 0 {{vdd}}
VTR3 trim3 0 0
VTR2 trim2 0 0
VTR1 trim1 0 0
VTR0 trim0 0 0
.options method=gear abstol=1e-10 chgtol=1e-13 cshunt=1e-16
.save {saves}
.tran 20n {t_stop}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt {saves}
.endc
.end
"""


def start_pnr(d):
    """The controller's place and route, started beside the transient (one core for OpenROAD)."""
    out = os.path.join(d, "ctrl_pnr")
    env = dict(os.environ, FLOW_JOBS="1")
    with open(os.path.join(d, "ctrl_pnr.txt"), "w") as fo, open(os.path.join(d, "ctrl_pnr.log"), "w") as fe:
        return subprocess.Popen(["bash", os.path.join(ROOT, "flow", "ctrl_pnr.sh"), out], cwd=ROOT,
                                stdout=fo, stderr=fe, env=env, start_new_session=True)


def stop(proc):
    if proc.poll() is None:
        os.killpg(proc.pid, signal.SIGTERM)
        proc.wait()


def pnr_products(d, proc):
    """Wait for the place and route; its products' paths."""
    rc = proc.wait()
    vals = {}
    with open(os.path.join(d, "ctrl_pnr.txt")) as f:
        for line in f:
            if " = " in line:
                k, v = line.split(" = ", 1)
                vals[k.strip()] = v.strip()
    need = ("synth_netlist", "routed_netlist", "routed_spef", "route_drc_errors")
    if rc != 0 or any(k not in vals for k in need):
        raise ro.BenchError(f"the controller's place and route failed (exit {rc}); see {d}/ctrl_pnr.log")
    for k in ("synth_netlist", "routed_netlist", "routed_spef"):
        if not os.path.isfile(vals[k]):
            raise ro.BenchError(f"the place and route left no {vals[k]}")
    return vals


def ctrl_power(d, name, stim, net, spef=None):
    """flow/ctrl_power.sh on one netlist: {figure: value} of its name = value lines."""
    cmd = ["bash", os.path.join(ROOT, "flow", "ctrl_power.sh"), "--out", os.path.join(d, name), "--net", net]
    if spef:
        cmd += ["--spef", spef]
    r = subprocess.run(cmd + [stim], cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(d, f"{name}.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    vals = {}
    for line in r.stdout.splitlines():
        if " = " in line:
            k, v = line.split(" = ", 1)
            vals[k.strip()] = float(v)
    if r.returncode != 0 or "ctrl_power_uw" not in vals or "ctrl_glitches" not in vals:
        raise ro.BenchError(f"the controller's power ({name}) did not come out; see {d}/{name}.log")
    return vals


def run():
    d = ro.run_dir()
    vdd, vref = ro.env_float("SIGNOFF_VDD"), ro.env_float("SIGNOFF_VREF")
    pnr = start_pnr(d)
    try:
        transistor_run(d, vdd, vref, pnr)
    finally:
        stop(pnr)


def transistor_run(d, vdd, vref, pnr):
    ro.spiceinit(d)
    with open(os.path.join(d, "power.sp"), "w") as f:
        f.write(deck(vdd, vref))
    r = subprocess.run(["ngspice", "-b", "power.sp"], cwd=d, capture_output=True, text=True)
    with open(os.path.join(d, "power.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0 or "failed to load" in r.stdout + r.stderr:
        raise ro.BenchError(f"ngspice failed (exit {r.returncode}); see {d}/power.log")
    c = ro.load(os.path.join(d, "wave.txt"))
    t = c["time"]
    t_rel = ro.first_edge(t, c["rstn"], vdd / 2, what="reset release")
    t_dv = ro.first_edge(t, c["dvalid"], 0.5, after=t_rel, what="DVALID rise")
    t_end = t_dv + N_CONV * ro.T_CONV
    if t_end > t[-1]:
        raise ro.BenchError("the run ends before 32 conversions after DVALID")
    win = (t >= t_dv) & (t <= t_end)
    parts = {}
    for s in SOURCES:
        if f"i_{s}" not in c:
            raise ro.BenchError(f"the current of source {s} was not written")
        p = -c[f"i_{s}"] * c[s]
        parts[s] = np.trapezoid(p[win], t[win]) / (t_end - t_dv)
    for s in SOURCES:
        ro.emit(f"{s}_uw", 1e6 * parts[s])
    analog = sum(max(0.0, parts[s]) for s in SOURCES)
    # the controller: replay this run's reset and decisions on its gate netlist
    edges = ro.edges(t, c["clk"], vdd / 2, True)
    edges = edges[edges > 2e-9]
    stim = os.path.join(d, "ctrl_stim.txt")
    with open(stim, "w") as f:
        f.write("# test=00\n# trim_in=16\n# period_ns=244.140625\n")
        f.write("# from the power bench's transistor run at this corner\n")
        for te in edges:
            rst = int(ro.at(t, c["rstn"], te - 2e-9)[0] > vdd / 2)
            cmp_ = int(ro.at(t, c["comp"], te - 2e-9)[0] > vdd / 2)
            f.write(f"{rst} {cmp_}\n")
    ctrl = controller(d, stim, pnr)
    ro.emit("analog_uw", 1e6 * analog)
    ro.emit("power_uw", 1e6 * analog + ctrl)


def controller(d, stim, pnr):
    """The routed controller (this bench's own place and route) and, beside it, the synthesised one,
    on the stimulus stim; prints their figures and returns the routed one's power (uW)."""
    prod = pnr_products(d, pnr)
    routed = ctrl_power(d, "ctrl_routed", stim, prod["routed_netlist"], prod["routed_spef"])
    synth = ctrl_power(d, "ctrl_synth", stim, prod["synth_netlist"])
    r = subprocess.run(["python3", os.path.join(ROOT, "flow", "ctrl_vcd_compare.py"),
                        os.path.join(d, "ctrl_synth", "ctrl_power.vcd"),
                        os.path.join(d, "ctrl_routed", "ctrl_power.vcd")], capture_output=True, text=True)
    with open(os.path.join(d, "ctrl_compare.txt"), "w") as f:
        f.write(r.stdout + r.stderr)
    cmp_ = {}
    for line in r.stdout.splitlines():
        if " = " in line and not line.startswith("#"):
            k, v = line.split(" = ", 1)
            cmp_[k.strip()] = int(v)
    if r.returncode != 0 or cmp_.get("compared_samples", 0) <= 0 or "output_mismatches" not in cmp_:
        raise ro.BenchError(f"the routed and synthesised controllers' outputs were not compared; see {d}/ctrl_compare.txt")
    if cmp_["output_mismatches"] != 0:
        raise ro.BenchError(f"the routed controller's outputs differ from the synthesised one's at "
                            f"{cmp_['output_mismatches']} samples; see {d}/ctrl_compare.txt")
    ro.emit("ctrl_uw", routed["ctrl_power_uw"])
    ro.emit("ctrl_synth_uw", synth["ctrl_power_uw"])
    ro.emit("ctrl_internal_uw", routed["ctrl_internal_uw"])
    ro.emit("ctrl_switching_uw", routed["ctrl_switching_uw"])
    ro.emit("ctrl_leakage_uw", routed["ctrl_leakage_uw"])
    ro.emit("ctrl_glitches", routed["ctrl_glitches"])
    ro.emit("ctrl_route_drc_errors", float(prod["route_drc_errors"]))
    ro.emit("ctrl_compared_samples", cmp_["compared_samples"])
    return routed["ctrl_power_uw"]


def ctrl_only(stim):
    """The controller's part alone on a stimulus that a power run wrote (its ctrl_stim.txt), in
    SIGNOFF_DIR: python3 benches/power.py --ctrl-stim FILE. Not a sign-off figure."""
    d = ro.run_dir()
    if not os.path.isfile(stim):
        raise ro.BenchError(f"no stimulus {stim}")
    pnr = start_pnr(d)
    try:
        controller(d, os.path.abspath(stim), pnr)
    finally:
        stop(pnr)


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--ctrl-stim":
        ro.main(lambda: ctrl_only(sys.argv[2]))
    else:
        ro.main(run)
