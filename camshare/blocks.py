"""Block simulations that give the model its parameters, run at the bench's own corner.

The model bench and the tones bench each run these decks themselves, through the corner header
and leaf netlist that signoff hands them, and read every parameter from the logs. The deck
benches (taps with the share that follows, line reset, sampling, DAC settling, comparator
noise) are run as written, with their parameters set here; the capacitances come from AC probes on the analog top.
"""

import math
import re
from pathlib import Path

import numpy as np

from camshare import bank, deck

LEAF_CELLS = ["cdac_array", "tgate", "tap_gate", "clock_buffer", "bottom_driver", "strongarm", "switch_driver"]
TAP_LEVELS = (-0.72, -0.3, 0.2, 0.64)   # differential DC levels of the taps decks
RESIDUE_LEVELS = (-0.8, -0.2, 0.05, 0.4, 0.8)
PROBE_FREQUENCY = 1e6
UNITS = 16
GROUPS = {"8": 8, "4": 4, "2": 2}   # a bank's switched groups, b5 to b3
LSB_GROUPS = {"4": 4, "2": 2, "1": 1}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# deck benches, as signoff would run them

def bench_text(path, header, netlist, params=None, title=None):
    """A bench deck with the corner header and leaf netlist in place of its own includes.

    Includes of leaf cells are dropped, because the netlist brings them (the drawn array as
    extracted), and the levels above them are read in with $ROOT set. Each entry of params
    replaces the value of that name on the deck's .param or .csparam lines.
    """
    lines = (deck.ROOT / path).read_text().splitlines()
    text = [title or lines[0], f".include {header}", f".include {netlist}"]
    leaf = {f"$ROOT/design/{cell}.sp" for cell in LEAF_CELLS}
    found = set()
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            if words[1] in leaf:
                continue
            line = line.replace("$ROOT", str(deck.ROOT))
            if not Path(line.split()[1]).is_file():
                raise RuntimeError(f"{path}: included file {line.split()[1]} is missing")
        elif words and words[0].lower() in (".param", ".csparam", ".ic"):
            for name, value in (params or {}).items():
                line, count = re.subn(rf"(?<![\w]){re.escape(name)}=\S+", f"{name}={value}", line)
                if count:
                    found.add(name)
        text.append(line.replace("$ROOT", str(deck.ROOT)))
    missing = set(params or {}) - found
    if missing:
        raise RuntimeError(f"{path}: no parameter {', '.join(sorted(missing))} to set")
    return "\n".join(text) + "\n"


def printed(log, name):
    """Every value printed as 'name = number' in a log, in order."""
    values = [float(match) for match in re.findall(rf"^\s*{name}\s*=\s*({NUMBER})\b", log, re.MULTILINE)]
    if not values:
        raise RuntimeError(f"the log prints no {name}")
    if not all(math.isfinite(value) for value in values):
        raise RuntimeError(f"{name} is not a finite number in the log")
    return values


def one(log, name):
    values = printed(log, name)
    if len(values) != 1:
        raise RuntimeError(f"the log prints {name} {len(values)} times where once was expected")
    return values[0]


# capacitances from AC probes on the analog top

def macro_lines(controls):
    """The analog top with every pin static; controls {pin: 0 or 1} drive switches on."""
    pins = ["in_a", "in_b", "pre_a", "pre_b", "rst_a", "rst_b", "hist_a", "hist_b", "sel_a", "sel_b",
            "share_a", "share_b", "crst", "stb"]
    pins += [f"en_{bank_}{slot}" for bank_ in "ab" for slot in range(UNITS)]
    pins += [f"{group}{way}" for group in ("a8", "a4", "a2", "b8", "b4", "b2", "l4", "l2", "l1") for way in "ud"]
    lines = ["vdd vdd 0 {vdd}", "vrefp vrefp 0 {vrefp}", "vrefn vrefn 0 {vrefn}", "vcm cm 0 {vcm}",
             "vinp vinp 0 {vcm}", "vinn vinn 0 {vcm}", "vclk clk 0 0"]
    for pin in pins:
        lines.append(f"vc_{pin} c_{pin} 0 {{{controls.get(pin, 0)}*vdd}}")
    for bit in range(4):
        lines.append(f"vtrim{bit} trim{bit} 0 0")
    lines.append("xana vinp vinn vrefp vrefn cm clk vdd 0 trim0 trim1 trim2 trim3 clk_buf comp_q")
    lines.append("+ " + " ".join(f"c_{pin}" for pin in pins) + " camshare_analog")
    return lines


def probe_name(node):
    return "vp_" + node


def probe_lines(nodes, level):
    return [f"{probe_name(node)} xana.{node} 0 dc {{{level(node)}}} ac 0" for node in nodes]


def measure_lines(drive, receivers, label):
    """Control lines: AC on drive's probe, capacitance into each receiver's probe (fF).

    The driven node's own total capacitance is printed as label_self, the coupling into a
    receiver as label_to_receiver.
    """
    lines = [f"alter @{probe_name(drive)}[acmag]=1", f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}",
             f"let c_self = -imag(i({probe_name(drive)}))/(2*pi*{PROBE_FREQUENCY:g})*1e15",
             f'echo "{label}_self = $&c_self"']
    for node in receivers:
        lines += [f"let c_to = imag(i({probe_name(node)}))/(2*pi*{PROBE_FREQUENCY:g})*1e15",
                  f'echo "{label}_to_{node} = $&c_to"']
    # ngspice keeps every plot, and a plot of the whole analog top holds all its nodes: about
    # 60 MB an analysis, which took a deck of 65 analyses to 3.7 GB and the OOM killer
    lines += [f"alter @{probe_name(drive)}[acmag]=0", "destroy all"]
    return lines


def trim_lines(code):
    return [f"alter @vtrim{bit}[dc]={'$&vdd_level' if (code >> bit) & 1 else '0'}" for bit in range(4)]


def probe_head(header, netlist, common):
    return [f".include {header}", f".include {netlist}", deck.inline("design/camshare_analog.sp"),
            f".param common={common:.6f}", ".csparam vdd_level={vdd}", ".options rshunt=1e11"]


def probe_level(node):
    return "common" if node.startswith(("line", "hist")) else "vcm"


def caps_decks(header, netlist, common):
    """Three AC decks {name: text}: unit tops while sampling, lines at their shares, and the
    comparator and LSB nodes with each DAC group while converting."""
    head = probe_head(header, netlist, common)
    sides = ("p", "n")
    level = probe_level

    # unit tops with every switch open, and a lone unit MIM
    tops = [f"t{bank_}{slot}_{side}" for bank_ in "ab" for slot in range(UNITS) for side in sides]
    others = [f"{node}_{side}" for node in ("line_a", "line_b", "hist", "cmp", "lsb") for side in sides]
    lines = ["camshare model: unit-top capacitances while sampling"] + head + macro_lines({})
    lines += probe_lines(tops + others, level)
    lines += ["xref ref 0 cap_cmim w=4u l=4u", f"{probe_name('ref')} ref 0 dc {{vcm}} ac 0", ".control"]
    lines += measure_lines("ref", [], "unit_mim")
    for node in tops:
        lines += measure_lines(node, [], node)
    lines += [".endc", ".end"]
    decks = {"caps_tops": "\n".join(lines) + "\n"}

    # each bank's line at its share, with and without the history, over line B's codes
    probed = [f"{node}_{side}" for node in ("line_a", "line_b", "cmp", "lsb") for side in sides]
    lines = ["camshare model: line capacitances at the share"] + head + macro_lines({}) + probe_lines(probed, level)
    lines.append(".control")
    for bank_ in "ab":
        codes = range(16) if bank_ == "b" else [None]
        for code in codes:
            if code is not None:
                lines += trim_lines(code)
            suffix = "" if code is None else f"_code{code}"
            lines += [f"alter @vc_share_{bank_}[dc]=$&vdd_level"]
            for side in sides:
                lines += measure_lines(f"line_{bank_}_{side}", [], f"held_{bank_}_{side}{suffix}")
            lines += [f"alter @vc_hist_{bank_}[dc]=$&vdd_level"]
            for side in sides:
                lines += measure_lines(f"line_{bank_}_{side}", [], f"share_{bank_}_{side}{suffix}")
            lines += [f"alter @vc_share_{bank_}[dc]=0", f"alter @vc_hist_{bank_}[dc]=0"]
    lines += [".endc", ".end"]
    decks["caps_share"] = "\n".join(lines) + "\n"

    # comparator and LSB nodes while converting, and what each group's bottoms couple to them
    bottoms = [f"b{bank_}{group}_{side}" for bank_ in "ab" for group in GROUPS for side in sides]
    bottoms += [f"bl{group}_{side}" for group in LSB_GROUPS for side in sides]
    probed = [f"{node}_{side}" for node in ("line_a", "line_b", "lsb", "hist") for side in sides] + bottoms
    lines = ["camshare model: comparator and LSB nodes while converting"] + head
    lines += macro_lines({}) + probe_lines(probed, level)
    lines.append(".control")
    for bank_ in "ab":
        lines += [f"alter @vc_share_{bank_}[dc]=$&vdd_level", f"alter @vc_sel_{bank_}[dc]=$&vdd_level"]
        for side in sides:
            main, lsb = f"line_{bank_}_{side}", f"lsb_{side}"
            lines += measure_lines(main, [lsb], f"node_{bank_}_{side}")
            lines += measure_lines(lsb, [main], f"lsb_{bank_}_{side}")
            groups = [f"b{bank_}{group}_{side}" for group in GROUPS] + [f"bl{group}_{side}" for group in LSB_GROUPS]
            for bottom in groups:
                lines += measure_lines(bottom, [main, lsb], f"dac_{bank_}_{bottom}")
        lines += [f"alter @vc_share_{bank_}[dc]=0", f"alter @vc_sel_{bank_}[dc]=0"]
    lines += [".endc", ".end"]
    decks["caps_convert"] = "\n".join(lines) + "\n"
    return decks


# the held ratio of the corner

RATIO_LEVELS = (TAP_LEVELS[0], TAP_LEVELS[-1])


def ratio_decks(header, netlist, common):
    """Two AC decks {name: text}: bank A's unit tops while sampling, and its line at the share
    with and without the history, as caps_tops and caps_share probe them."""
    sides = ("p", "n")
    head = ["camshare held ratio: bank A's unit tops"] + probe_head(header, netlist, common) + macro_lines({})
    tops = [f"ta{slot}_{side}" for slot in range(UNITS) for side in sides]
    others = [f"{node}_{side}" for node in ("line_a", "line_b", "hist", "cmp", "lsb") for side in sides]
    lines = head + probe_lines(tops + others, probe_level) + [".control"]
    for node in tops:
        lines += measure_lines(node, [], node)
    decks = {"ratio_tops": "\n".join(lines + [".endc", ".end"]) + "\n"}

    probed = [f"{node}_{side}" for node in ("line_a", "line_b", "cmp", "lsb") for side in sides]
    lines = ["camshare held ratio: line A at its share"] + probe_head(header, netlist, common) + macro_lines({})
    lines += probe_lines(probed, probe_level) + [".control", "alter @vc_share_a[dc]=$&vdd_level"]
    for side in sides:
        lines += measure_lines(f"line_a_{side}", [], f"held_a_{side}")
    lines.append("alter @vc_hist_a[dc]=$&vdd_level")
    for side in sides:
        lines += measure_lines(f"line_a_{side}", [], f"share_a_{side}")
    decks["ratio_share"] = "\n".join(lines + [".endc", ".end"]) + "\n"
    return decks


def line_caps(log):
    """Line A at its share without and with the history (fF, both sides summed)."""
    return (sum(one(log, f"held_a_{side}_self") for side in "pn"),
            sum(one(log, f"share_a_{side}_self") for side in "pn"))


def capacitive_ratio(logs):
    """Bank A's unit tops over its line at the share, the ratio if the share gave back each
    top's charge exactly."""
    tops = sum(one(logs["ratio_tops"], f"ta{slot}_{side}_self") for slot in range(UNITS) for side in "pn")
    held, _ = line_caps(logs["ratio_share"])
    if not 0 < tops < held:
        raise RuntimeError(f"unit tops of {tops / 2:g} fF on a line of {held / 2:g} fF at the share")
    return tops / held


def shared_ratio(logs):
    """Steady-state held value over the input: the taps decks' share with the history at zero,
    over the level, times the taps deck's own share capacitance, over line A's capacitance at
    the share on the analog top without the history. It takes in what S_k leaves on the shared
    node, which the capacitances alone miss."""
    held, _ = line_caps(logs["ratio_share"])
    share = 2 * read_taps_caps(logs["ratio_taps_caps"])["taps_share"]
    if not 0 < held < share:
        raise RuntimeError(f"line A reads {held / 2:g} fF at the share and the taps deck {share / 2:g} fF with the history")
    levels = [one(logs[f"ratio_taps{index}"], "share_level") for index in range(len(RATIO_LEVELS))]
    values = [one(logs[f"ratio_taps{index}"], "share_held") for index in range(len(RATIO_LEVELS))]
    slope = (values[1] - values[0]) / (levels[1] - levels[0])
    ratio = slope * share / held
    if not 0 < ratio < 1:
        raise RuntimeError(f"the share reads a held ratio of {ratio:g}, which no circuit gives")
    return ratio


def run_logs(folder, texts):
    deck.run_all(folder, {name: (text, f"{name}.log") for name, text in texts.items()})
    return {name: (Path(folder) / f"{name}.log").read_text(errors="replace") for name in texts}


def signoff_circuit():
    """What signoff hands a command bench (run folder, corner header, leaf netlist), and the
    corner's held ratio and history common mode, from the ratio decks run in the folder."""
    folder, header, netlist, vcm, vrefp = deck.signoff_inputs()
    ratio, common = held_state(folder, header, netlist, vcm, vrefp)
    return folder, header, netlist, ratio, common


def held_state(folder, header, netlist, vcm, vrefp):
    """The corner's held ratio and the history's common mode at steady state.

    The probes and the taps decks hold the lines and the history at the common mode, which
    depends on the ratio. So the capacitive ratio is read first with the lines at VCM, and the
    shared ratio then at the common mode that gives.
    """
    texts = ratio_decks(header, netlist, vcm)
    first = capacitive_ratio(run_logs(Path(folder) / "ratio_first", texts))
    start = deck.held_common_mode(vcm, vrefp, first)
    texts = {"ratio_share": ratio_decks(header, netlist, start)["ratio_share"],
             "ratio_taps_caps": taps_caps_deck(header, netlist, start)}
    for index, level in enumerate(RATIO_LEVELS):
        texts[f"ratio_taps{index}"] = bench_text("benches/taps.sp", header, netlist,
                                                 {"level": f"{level:g}", "v(hist_p)": f"{start:.6f}",
                                                  "v(hist_n)": f"{start:.6f}"})
    ratio = shared_ratio(run_logs(Path(folder) / "ratio", texts))
    common = deck.held_common_mode(vcm, vrefp, ratio)
    print(f"held ratio {ratio:.5f} (capacitive {first:.5f} with the lines at VCM), "
          f"history common mode {common:.5f} V")
    return ratio, common


def read_caps(logs):
    """Capacitances in fF, averaged over the p and n sides, from the three AC logs."""
    tops, share, convert = logs["caps_tops"], logs["caps_share"], logs["caps_convert"]
    caps = {"unit_mim": one(tops, "unit_mim_self")}

    def mean(log, name):
        return 0.5 * (one(log, name.format(side="p")) + one(log, name.format(side="n")))

    for bank_ in "ab":
        caps[f"top_{bank_}"] = np.array([mean(tops, f"t{bank_}{slot}_{{side}}_self") for slot in range(UNITS)])
        caps[f"node_{bank_}"] = mean(convert, f"node_{bank_}_{{side}}_self")
        caps[f"lsb_{bank_}"] = mean(convert, f"lsb_{bank_}_{{side}}_self")
        caps[f"bridge_{bank_}"] = mean(convert, f"node_{bank_}_{{side}}_to_lsb_{{side}}")
        for group in GROUPS:
            name = f"dac_{bank_}_b{bank_}{group}_{{side}}"
            caps[f"group_{bank_}{group}_main"] = mean(convert, f"{name}_to_line_{bank_}_{{side}}")
            caps[f"group_{bank_}{group}_lsb"] = mean(convert, f"{name}_to_lsb_{{side}}")
        for group in LSB_GROUPS:
            name = f"dac_{bank_}_bl{group}_{{side}}"
            caps[f"lsb_{bank_}{group}_main"] = mean(convert, f"{name}_to_line_{bank_}_{{side}}")
            caps[f"lsb_{bank_}{group}_lsb"] = mean(convert, f"{name}_to_lsb_{{side}}")
    caps["held_a"] = mean(share, "held_a_{side}_self")
    caps["share_a"] = mean(share, "share_a_{side}_self")
    caps["held_b"] = np.array([mean(share, f"held_b_{{side}}_code{code}_self") for code in range(16)])
    caps["share_b"] = np.array([mean(share, f"share_b_{{side}}_code{code}_self") for code in range(16)])
    for name, value in caps.items():
        if not np.all(np.asarray(value) > 0) and "_lsb" not in name and "_main" not in name:
            raise RuntimeError(f"capacitance {name} came out {value}, which no circuit gives")
    return caps


# each unit's sampling response, amplitude and phase

RESPONSE_STEP = 0.5e6
RESPONSE_POINTS = 160             # 0.5 to 80 MHz


def slot_bottoms():
    """The bottom node of each of bank A's slots, as the taps bench reads them."""
    text = (deck.ROOT / "benches/taps.sp").read_text()
    found = dict(re.findall(r"^meas tran bot(\d+)_p find v\((\w+)_p\)", text, re.MULTILINE))
    if sorted(int(slot) for slot in found) != list(range(UNITS)):
        raise RuntimeError("benches/taps.sp does not read the bottom of every slot")
    return [found[str(slot)] for slot in range(UNITS)]


def response_deck(header, netlist, common):
    """AC deck of each bank-A unit tracking the input through IN_A and S_k, CLK high, one slot
    at a time; it prints 'response SLOT INDEX REAL IMAG' at each frequency of the sweep."""
    lines = ["camshare model: each unit's sampling response"] + probe_head(header, netlist, common)
    lines += [line.replace("vclk clk 0 0", "vclk clk 0 {vdd}") for line in macro_lines({"in_a": 1})]
    lines += [".control", "alter @vinp[acmag]=0.5", "alter @vinn[acmag]=0.5", "alter @vinn[acphase]=180"]
    bottoms = slot_bottoms()
    for slot, bottom in enumerate(bottoms):
        nodes = [f"xana.ta{slot}_p", f"xana.{bottom}_p", f"xana.ta{slot}_n", f"xana.{bottom}_n"]
        lines += [f"alter @vc_en_a{slot}[dc]=$&vdd_level", "save vinp vinn " + " ".join(nodes),
                  f"ac lin {RESPONSE_POINTS} {RESPONSE_STEP:g} {RESPONSE_STEP * RESPONSE_POINTS:g}",
                  f"alter @vc_en_a{slot}[dc]=0"]

    # The operating points print notes to stderr, which split lines of the buffered output,
    # so every figure is printed once the last analysis is done.
    for slot, bottom in enumerate(bottoms):
        lines += [f"setplot ac{slot + 1}",
                  f"let h = (v(xana.ta{slot}_p) - v(xana.{bottom}_p) - v(xana.ta{slot}_n) + v(xana.{bottom}_n))"
                  " / (v(vinp) - v(vinn))",
                  "let h_real = real(h)", "let h_imag = imag(h)", "let k = 0",
                  "while k < length(h)", "let a = h_real[k]", "let b = h_imag[k]",
                  f'echo "response {slot} $&k $&a $&b"', "let k = k + 1", "end"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# the taps deck's own share capacitance

# The taps bench's control sources with its units on the line and every other line switch
# open; the history joins for the second reading.
TAPS_HELD = {"vrst": "0", "vin": "0", "vpre": "0", "vshare": "{vdd}", "vhist": "0"}


def taps_caps_deck(header, netlist, common):
    """The taps bench held static at its share, with AC probes on its line.

    Its line is printed as taps_held with the history switch open and as taps_share with it
    closed, at the common mode that caps_share probes the analog top at.
    """
    text = bench_text("benches/taps.sp", header, netlist, {"level": "0"})
    body = text.split("\n.control")[0].splitlines()
    lines, found = ["camshare model: taps deck line capacitances at the share"], set()
    for line in body[1:]:
        words = line.split()
        name = words[0].lower() if words else ""
        if name == ".ic":
            continue
        if name in TAPS_HELD:
            line = f"{words[0]} {words[1]} 0 {TAPS_HELD[name]}"
            found.add(name)
        lines.append(line)
    missing = set(TAPS_HELD) - found
    if missing:
        raise RuntimeError(f"benches/taps.sp: no control source {', '.join(sorted(missing))}")
    lines += [".csparam vdd_level={vdd}", f".param common={common:.6f}"]
    lines += [f"{probe_name(node)} {node} 0 dc {{common}} ac 0" for node in ("line_p", "line_n")]
    lines.append(".control")
    for side in ("p", "n"):
        lines += measure_lines(f"line_{side}", [], f"taps_held_{side}")
    lines.append("alter @vhist[dc]=$&vdd_level")
    for side in ("p", "n"):
        lines += measure_lines(f"line_{side}", [], f"taps_share_{side}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_response(log):
    """Each slot's response over the sweep: (frequencies, complex [slot, frequency])."""
    found = re.findall(rf"^response (\d+) (\d+) ({NUMBER}) ({NUMBER})\s*$", log, re.MULTILINE)
    if len(found) != UNITS * RESPONSE_POINTS:
        raise RuntimeError(f"the response deck printed {len(found)} points, not {UNITS * RESPONSE_POINTS}")
    response = np.full((UNITS, RESPONSE_POINTS), np.nan, dtype=complex)
    for slot, index, real, imag in found:
        response[int(slot), int(index)] = float(real) + 1j * float(imag)
    if not np.all(np.isfinite(response)):
        raise RuntimeError("the response deck left a slot's frequency out")
    if not np.all((np.abs(response) > 0.3) & (np.abs(response) < 1.01)):
        raise RuntimeError("a unit's sampling response leaves 0.3 to 1, which no RC path gives")
    return RESPONSE_STEP * np.arange(1, RESPONSE_POINTS + 1), response


def read_taps_caps(log):
    """What the taps deck's line holds and shares (fF), averaged over the p and n sides."""
    caps = {name: 0.5 * (one(log, f"{name}_p_self") + one(log, f"{name}_n_self")) for name in ("taps_held", "taps_share")}
    if not 0 < caps["taps_held"] < caps["taps_share"]:
        raise RuntimeError(f"the taps deck holds {caps['taps_held']:g} fF and shares {caps['taps_share']:g} fF, "
                           "which no circuit gives")
    return caps


# MIM instances of the array netlist, for the mismatch draws

def array_mims(netlist):
    """cap_cmim instances of cdac_array in the leaf netlist: [(plus, minus, area in um2)]."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt\s+cdac_array\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise RuntimeError(f"{netlist} holds no cdac_array")
    lines = body.group(1).replace("\n+", " ").splitlines()
    mims = []
    for line in lines:
        words = line.split()
        if len(words) >= 4 and words[0].lower().startswith("x") and "cap_cmim" in [word.lower() for word in words]:
            index = [word.lower() for word in words].index("cap_cmim")
            params = dict(re.findall(r"(\w+)=(\S+)", " ".join(words[index + 1:])))
            try:
                width, length = (float(params[key].rstrip("u")) for key in ("w", "l"))
            except (KeyError, ValueError):
                raise RuntimeError(f"{netlist}: can't read the size of {words[0]}") from None
            mims.append((words[1].lower(), words[2].lower(), width * length))
    if len(mims) < 2 * 2 * UNITS:
        raise RuntimeError(f"{netlist}: {len(mims)} MIMs in cdac_array, fewer than the banks' units")
    return mims


# the model's block runs

def decks(header, netlist, common):
    """Every block deck of the model {name: text}."""
    runs = caps_decks(header, netlist, common)
    runs["caps_taps"] = taps_caps_deck(header, netlist, common)
    history = f"{common:.6f}"
    for index, level in enumerate(TAP_LEVELS):
        runs[f"taps{index}"] = bench_text("benches/taps.sp", header, netlist,
                                          {"level": f"{level:g}", "v(hist_p)": history, "v(hist_n)": history})
    residue = {f"l{index}": f"{level:g}" for index, level in enumerate(RESIDUE_LEVELS)}
    residue.update(count=len(RESIDUE_LEVELS), trim=bank.fused_code())
    runs["line_reset"] = bench_text("benches/line_reset.sp", header, netlist, residue)
    runs["sampling"] = bench_text("benches/sampling.sp", header, netlist)
    runs["dac_settle"] = bench_text("benches/dac_settle.sp", header, netlist)
    runs["comparator_noise"] = bench_text("benches/comparator_noise.sp", header, netlist)
    runs["response"] = response_deck(header, netlist, common)
    return runs


def run(folder, header, netlist, common):
    """Run the block decks side by side and return their logs {name: text}."""
    texts = decks(header, netlist, common)
    deck.run_all(folder, {name: (text, f"{name}.log") for name, text in texts.items()})
    return {name: (Path(folder) / f"{name}.log").read_text(errors="replace") for name in texts}


def read_taps(log):
    """Each bank-A unit's held voltage, top less bottom, differential, and the input level."""
    level = one(log, "in_p") - one(log, "in_n")
    held = [(one(log, f"top{slot}_p") - one(log, f"bot{slot}_p")) - (one(log, f"top{slot}_n") - one(log, f"bot{slot}_n"))
            for slot in range(UNITS)]
    return level, np.array(held)


def read_residue(log):
    """The lines' differential level just before the share, per input level: (levels, A, B)."""
    names = ("ap", "an", "bp", "bn", "sp", "sn")
    values = {name: np.array(printed(log, name)) for name in names}
    if len({len(array) for array in values.values()}) != 1 or len(values["ap"]) != len(RESIDUE_LEVELS):
        raise RuntimeError(f"the line reset log reads {len(values['ap'])} levels where {len(RESIDUE_LEVELS)} were run")
    return values["sp"] - values["sn"], values["ap"] - values["an"], values["bp"] - values["bn"]


def parameters(logs, netlist):
    """Every parameter of the model from the block logs, with the array's MIMs."""
    found = {"caps": read_caps(logs), "mims": array_mims(netlist)}
    found["caps"].update(read_taps_caps(logs["caps_taps"]))
    taps = [read_taps(logs[f"taps{index}"]) for index in range(len(TAP_LEVELS))]
    found["tap_levels"] = np.array([level for level, _ in taps])
    found["tap_held"] = np.array([held for _, held in taps])
    shares = [(one(logs[f"taps{index}"], "share_level"), one(logs[f"taps{index}"], "share_held"))
              for index in range(len(TAP_LEVELS))]
    found["share_levels"] = np.array([level for level, _ in shares])
    found["share_held"] = np.array([held for _, held in shares])
    found["residue"] = read_residue(logs["line_reset"])
    found["sample_settle_lsb"] = one(logs["sampling"], "sample_settle_lsb")
    found["dac_settle_lsb"] = one(logs["dac_settle"], "dac_settle_lsb")
    found["comparator_noise_uv"] = one(logs["comparator_noise"], "comparator_noise_uv")
    found["response"] = read_response(logs["response"])
    return found
