"""Settling run and fraction step"""
import os
import subprocess
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parent.parent
F_REF = 100e6
N_INT = 12
F_NOMINAL = 2 * N_INT * F_REF
# 3932/65536 is the FRAC word nearest a 0.5% step
FRAC = 3932
N_STEP = N_INT + FRAC / 65536
FIRST_REF = 5e-9
REFBUF_GUESS = 0.15e-9
RAMP = 50e-12
INITIAL_ERROR = 1e-9
MAX_STEP = "1n"

# copy of the MMD's output buffer, two kit lvt inverters from fb_drive to fb
FB_BUFFER = [
    "xfbn1 fb_bar fb_drive 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
    "xfbp1 fb_bar fb_drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    "xfbn2 fb fb_bar 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16",
    "xfbp2 fb fb_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16",
]

# settling criterion, in reference cycles
FIRST_CHECK = 128
CHECK_EVERY = 8
MOST_CYCLES = 768
FIRST_AFTER = 128
MOST_AFTER = 768
AVERAGE = 64
DRIFT = 2e-12
# cycles over which the model centres its modulator share
HISTORY = 256

FAILURES = ("Error", "error:", "aborted", "Timestep too small", "fatal", "singular")


class Pipe:
    """One ngspice process driven command by command through its pipe mode."""

    def __init__(self, workdir, deck, log):
        self.log = open(log, "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=workdir, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)

    def send(self, command):
        self.process.stdin.write(f"{command}\necho settle_done\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                self.log.flush()
                raise measure.MeasureError(f"ngspice ended during '{command}'")
            if line.strip() == "settle_done":
                break
            lines.append(line)
        text = "".join(lines)
        self.log.write(text)
        self.log.flush()
        # the varactor model's cosh overflow is retried by ngspice and is not a failure
        bad = [line for line in lines if any(mark in line for mark in FAILURES) and "out of range for" not in line]
        if bad:
            raise measure.MeasureError(f"ngspice failed during '{command}': {bad[:3]}")
        return text

    def cpu_seconds(self):
        """CPU time of the running ngspice, which os.times only counts once it has ended."""
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.log.close()


def build_modulator(workdir, cycles):
    """State table of the modulator's ratios after the step, from the RTL in Icarus."""
    workdir = Path(workdir)
    image = workdir / "settle_ratios.vvp"
    sources = [ROOT / "tb" / "settle_ratios.sv", ROOT / "tb" / "settle_cosim.sv", ROOT / "rtl" / "mash11.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], check=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+cycles={cycles}"], check=True, capture_output=True, text=True)
    ratios = [int(line.split()[1]) for line in result.stdout.splitlines() if line.startswith("p ")]
    if len(ratios) != cycles or not all(0 <= p <= 7 for p in ratios):
        raise measure.MeasureError(f"the modulator gave {len(ratios)} ratios, {cycles} expected")

    # state 0 holds N = 12 until the step, then one state a feedback edge, the last held
    def levels(p):
        return " ".join("1s" if (p >> bit) & 1 else "0s" for bit in (2, 1, 0))

    lines = [f"0 {levels(4)} 0 -> 0", "1 -> 1"]
    for index, p in enumerate(ratios, start=1):
        following = min(index + 1, cycles)
        lines += [f"{index} {levels(p)} 0 -> {following}", f"1 -> {following}"]
    (workdir / "settle_states.txt").write_text("\n".join(lines) + "\n")
    return "settle_states.txt", ratios


def deck(header, netlist, vdd, tuning, vctrl_cap, divider_delay, controls, modulator, initial_error=INITIAL_ERROR):
    """Transistor detector, pump, filter, bias and receiver around the fitted oscillator and dividers."""
    vctrl, f_vco = tuning
    grid = np.round(np.arange(vctrl[0], vctrl[-1] + 1e-9, 0.01), 4)
    offset_mhz = (measure.pchip(vctrl, f_vco, grid) - F_NOMINAL) / 1e6
    curve = ", ".join(f"{v:.4f},{f:.6f}" for v, f in zip(grid, offset_mhz))
    period = 1.0 / F_REF

    # the first feedback edge leads the receiver's output by initial_error
    first_fb = FIRST_REF + REFBUF_GUESS - initial_error - RAMP / 2
    start = (0.5 - (first_fb - divider_delay) * F_REF) % 1.0
    return "\n".join([
        "* settling run, fitted oscillator and dividers",
        f".include {header}",
        f".include {netlist}",
        "",
        "* fitted oscillator, its phase kept for CK's frequency",
        f"boffset offset 0 v = pwl(v(vctrl), {curve})",
        "bexcess 0 excess i = 1e6*v(offset)",
        "cexcess excess 0 1",
        f"cvaractor vctrl 0 {vctrl_cap:.4e}",
        "",
        "* fitted dividers, one edge every 2N oscillator cycles",
        f"bdivided divided 0 v = ({F_NOMINAL / 1e6:.1f} + v(offset)) / (2*(12 + v(ratio))) - 1",
        "* The ratio enters after 100 ps, so the operating point runs at N = 12 whatever the table outputs read there.",
        "bratio ratio 0 v = v(running)*(v(n0) + 2*v(n1) + 4*v(n2) - 4)",
        "vrunning running 0 pwl(0 0 100p 0 110p 1)",
        "aoscillator divided fb_phase feedback",
        "* The map starts at 1 MHz because the oscillator reads its input as 0 before the operating point.",
        f".model feedback d_osc(cntl_array=[0 1000] freq_array=[1e6 1.001e9] duty_cycle=0.5 init_phase={start * 360:.4f}"
        " rise_delay=1e-13 fall_delay=1e-13)",
        "adelay fb_phase fb_late divider",
        f".model divider d_buffer(rise_delay={divider_delay:.4e} fall_delay={divider_delay:.4e})",
        "* The edge reaches the detector through the MMD's output stage, whose shape and kick-back set",
        "* the static offset.",
        "adrive [fb_late] [fb_drive] drive",
        f".model drive dac_bridge(out_low=0 out_high={vdd} t_rise={RAMP:.0e} t_fall={RAMP:.0e})",
        *FB_BUFFER,
        "",
        "* modulator, as a table of the RTL's ratios stepped by the feedback edge before its delay",
        "* Keep its digital nets off the names p0 to p2 of the MMD control sources. With the same names,",
        "* ngspice resolves every bit that differs from those sources (N = 12) to unknown.",
        "vstep step 0 0",
        "acontrol [step] [step_d] to_logic",
        f".model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)",
        "amodulator [step_d] fb_phase NULL [modulus2 modulus1 modulus0] modulator",
        f'.model modulator d_state(clk_delay=1e-12 reset_delay=1e-12 state_file="{modulator}" reset_state=0)',
        "aratio [modulus2 modulus1 modulus0] [n2 n1 n0] to_ratio",
        ".model to_ratio dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p)",
        "",
        "* transistor blocks",
        f"vsupply vdd 0 {vdd}",
        "xbias bias_en ibias_vco ibias_div ibias_ck ibias_ck90 ibias_fb ibias_dmy ibias_cp",
        "+ vtap0 vtap1 vtap2 vtap3 vtap4 vbias_var vdd 0 bias",
        "xrefbuf ref_in refclk vdd 0 refbuf",
        "xpfd refclk fb win up upb dn dnb late vdd 0 pfd",
        "xcp up upb dn dnb vctrl trim0 trim1 trim2 trim3 trim4 force tap0 tap1 tap2 ibias_cp",
        "+ vtap0 vtap1 vtap2 vtap3 vtap4 vdd 0 cp",
        "xlpf vctrl force vdd 0 lpf",
        "",
        "* unused bias outputs into their blocks' input resistance",
        "rvco ibias_vco 0 10k",
        "rdiv ibias_div 0 10k",
        "rck ibias_ck 0 10k",
        "rck90 ibias_ck90 0 10k",
        "rfb ibias_fb 0 10k",
        "rdmy ibias_dmy 0 10k",
        "",
        "* wire estimates as in pll_top",
        "cw_vctrl vctrl 0 10f",
        "cw_fb fb 0 8f",
        "cw_refclk refclk 0 8f",
        "",
        "* reference through 50 ohm",
        f"vref source 0 pulse(0 {vdd} {FIRST_REF:.6e} 100p 100p {period / 2 - 100e-12:.6e} {period:.6e})",
        "rref source ref_in 50",
        "",
        controls,
        f".ic v(vctrl)={tuning_lock(tuning):.5f} v(excess)=0",
        ".options method=trap",
        "* Leave trtol at the 1 that ngspice sets for A devices. At 7 the run took half the CPU, but the phase",
        "* error in lock picked up about 1 ps of cycle-to-cycle noise, which is 10 ppm over ten cycles.",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        ".endc",
        ".end",
    ]) + "\n"


def tuning_lock(tuning):
    return measure.solve_curve(tuning[0], tuning[1], F_NOMINAL)


def read(workdir, vdd):
    columns = measure.read_columns(Path(workdir) / "settle.txt", ["refclk", "fb", "excess", "vctrl"])
    ref = measure.crossings(columns["time"], columns["refclk"], vdd / 2)
    fb = measure.crossings(columns["time"], columns["fb"], vdd / 2)
    return columns, ref, fb


def cycle_errors(ref, fb, stop):
    """Feedback less reference edge time at every reference edge at least half a period before stop."""
    period = 1.0 / F_REF
    ref = ref[ref < stop - period / 2]
    errors = []
    for edge in ref:
        nearest = fb[np.argmin(np.abs(fb - edge))] if fb.size else np.inf
        errors.append(nearest - edge if abs(nearest - edge) < period / 2 else np.nan)
    return ref, np.array(errors)


def run(workdir, header, netlist, vdd, tuning, vctrl_cap, divider_delay, controls, report):
    """Settle from a 1 ns error, step the fraction once settled, and return both records."""
    workdir = Path(workdir)
    modulator, ratios = build_modulator(workdir, MOST_AFTER + 16)
    path = workdir / "settle.sp"
    path.write_text(deck(header, netlist, vdd, tuning, vctrl_cap, divider_delay, controls, modulator))
    pipe = Pipe(workdir, path.name, workdir / "settle.log")
    period = 1.0 / F_REF
    signals = "v(refclk) v(fb) v(excess) v(vctrl)"
    try:
        pipe.send(f"save {signals}")
        pipe.send(f"stop when time > {FIRST_REF + (FIRST_CHECK + 0.5) * period:.6e}")
        total = FIRST_REF + (MOST_CYCLES + MOST_AFTER + 8) * period
        pipe.send(f"tran 10p {total:.6e} 0 {MAX_STEP}")

        # check the criterion every CHECK_EVERY cycles
        cycles = FIRST_CHECK
        while True:
            pipe.send(f"wrdata settle.txt {signals}")
            columns, ref, fb = read(workdir, vdd)
            now = columns["time"][-1]
            edges, errors = cycle_errors(ref, fb, now)
            if edges.size < 11:
                raise measure.MeasureError(f"only {edges.size} reference edges by {now * 1e9:.0f} ns")
            phase = columns["excess"] + F_NOMINAL * columns["time"]
            rate = measure.phase_rate_ppm(columns["time"], phase, edges[-11], edges[-1], F_NOMINAL)
            # settled on drift and frequency alone, so that an offset past the lock row is measured, not a time-out
            done = not np.any(np.isnan(errors)) and measure.settled(errors, rate, phase_limit=None, window=AVERAGE,
                                                                    drift_limit=DRIFT)
            report(f"settle: cycle {cycles}, error {errors[-1] * 1e12:.2f} ps, {rate:.2f} ppm"
                   + (", settled" if done else ""))
            if done:
                break
            if cycles >= MOST_CYCLES:
                raise measure.MeasureError(f"not settled after {cycles} reference cycles: error "
                                           f"{errors[-1] * 1e12:.2f} ps, {rate:.2f} ppm")
            cycles += CHECK_EVERY
            pipe.send("delete all")
            pipe.send(f"stop when time > {FIRST_REF + (cycles + 0.5) * period:.6e}")
            pipe.send("resume")
        settled_record = {"columns": columns, "edges": edges, "errors": errors, "rate_ppm": rate, "cycles": cycles,
                          "offset_s": float(np.mean(errors[-AVERAGE:])), "cpu_s": pipe.cpu_seconds()}

        # step the fraction at the next feedback edge, and run on until the averaged error has settled
        step_time = now
        report(f"settle: fraction step to {N_STEP:.5f} at {step_time * 1e9:.1f} ns")
        stepped = {"step_time": step_time, "response": None}
        try:
            pipe.send(f"alter vstep dc={vdd}")
            cycles = FIRST_AFTER
            while True:
                pipe.send("delete all")
                pipe.send(f"stop when time > {step_time + (cycles + 0.5) * period:.6e}")
                pipe.send("resume")
                pipe.send(f"wrdata settle.txt {signals}")
                columns, ref, fb = read(workdir, vdd)
                edge, errors = feedback_phase_errors(ref, fb, step_time, ratios)
                try:
                    response = measure.step_response(ref, errors, edge, AVERAGE)
                    margin = (ref[-1] - edge - response["settle_s"]) * F_REF
                except measure.MeasureError:
                    response, margin = None, 0
                report(f"settle: {cycles} cycles after the step"
                       + (f", settled {response['settle_s'] * 1e6:.2f} us after it" if response else ""))
                if response and margin >= AVERAGE:
                    break
                if cycles >= MOST_AFTER:
                    raise measure.MeasureError(f"the averaged phase error has not settled {cycles} cycles after the step")
                cycles += CHECK_EVERY
            stepped.update(columns=columns, ref=ref, fb=fb, step_edge=edge, response=response)
        except measure.MeasureError as error:
            stepped["error"] = str(error)
    finally:
        pipe.close()
    return settled_record, stepped


def feedback_phase_errors(ref, fb, step_time, ratios):
    """Feedback lag (s) at each reference edge with the modulator's share taken out, as the model reads it.

    ratios[m] is the MMD control p of the m-th feedback cycle from the first feedback edge after the
    step command. Each count that the modulator has used beyond 12 + FRAC/65536 delays the feedback
    edge by one fbclk period, and that share is centred on its mean over the last HISTORY cycles.
    """
    edges, errors = cycle_errors(ref, fb, np.inf)
    if edges.size < 2 or np.any(np.isnan(errors)):
        raise measure.MeasureError("a reference edge has no feedback edge within half a period")
    k0 = int(np.searchsorted(edges, step_time))
    if k0 >= edges.size:
        raise measure.MeasureError("no reference edge after the step")
    count = np.arange(edges.size) - k0
    if count[-1] > len(ratios):
        raise measure.MeasureError(f"the record has {count[-1]} cycles after the step, the modulator table {len(ratios)}")

    # count surplus at each edge, then its running mean over the last HISTORY cycles
    surplus = np.concatenate([[0.0], np.cumsum(8 + np.asarray(ratios, dtype=float) - N_STEP)])
    share = np.where(count > 0, surplus[np.clip(count, 0, None)], 0.0)
    total = np.concatenate([[0.0], np.cumsum(share)])
    index = np.arange(share.size)
    start = np.maximum(0, index + 1 - HISTORY)
    centred = share - (total[index + 1] - total[start]) / (index + 1 - start)
    return edges[k0], errors - centred * 2 / F_NOMINAL


def cpu_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system
