from dataclasses import dataclass, field

from model import sources
from model.spice import ROOT

UI = sources.UNIT_INTERVAL
PERIOD = 2 * UI                     # 8 GHz clock
# The lane powers up from zero, so the transmitter starts once rails, bias and dividers have settled.
# Symbol 0 is centred on TX_DELAY + UI/2 at the transmitter.
TX_DELAY = 1.5e-9

# Each slicer's place in the bank: phase, level and the clock polarity it samples on
SLICERS = [(phase, level) for phase in ("i", "q") for level in ("low", "mid", "high")]
STREAMS = [(phase, bit) for phase in ("i", "q") for bit in ("msb", "lsb")]

# BENCH CLOCK
# DC coupled into the 8 GHz buffer at the CML clock level, the same at every corner, since the
# source is off chip.
CLOCK_COMMON_MODE = 1.45
CLOCK_SWING = 0.8                   # open-circuit, differential peak to peak

# Wire load of a 2 GHz demux output whose branch is not carried to 250 MHz: the deser8 input
DESER_INPUT_FARADS = "5f"


@dataclass
class Codes:
    """Threshold DAC codes of the six slicers as signed integers, and the CTLE code."""
    slicer: dict = field(default_factory=dict)
    ctle: int = 4


def code_bits(value):
    """Sign and magnitude of a DAC code, code6 first."""
    if not -63 <= value <= 63:
        raise ValueError(f"DAC code {value} is beyond the 7-bit signed range")
    magnitude = abs(value)
    return [1 if value > 0 else 0] + [(magnitude >> bit) & 1 for bit in range(5, -1, -1)]


def tie(bit):
    return "vdd_die" if bit else "vss_die"


def supply(name, rails=("vcc",)):
    """Per-block ammeters from the die rails, so each block's own current is measured."""
    lines = []
    for rail in rails:
        lines.append(f"vi_{name}_{rail} {rail}_die {rail}_{name} 0")
    return lines


# FRONT END

def front_end_lines(codes, trim=False, pads=("padp", "padn")):
    ctle = [tie((codes.ctle >> bit) & 1) for bit in (2, 1, 0)]
    lines = ["* FRONT END"]
    lines += supply("fe", ("vcc", "vdd"))
    lines.append(f"xtcoilp {pads[0]} xp bp vss_die tcoil")
    lines.append(f"xtcoiln {pads[1]} xn bn vss_die tcoil")
    lines.append(f"xfe {pads[0]} {pads[1]} xp xn bp bn dp dn {' '.join(ctle)} {tie(trim)} vbt "
                 f"vcc_fe vdd_fe vss_die frontend")
    return lines


def common_lines(ramp=False):
    text, _ = sources.rails(vcc="vcc_die", vdd="vdd_die", vss="vss_die")
    if ramp:
        for rail in ("vdd", "vcmos"):
            text = text.replace(f" {{{rail}}}\n", f" pwl(0 0 {POWER_UP:.4g} {{{rail}}})\n")
    lines = [text.rstrip()]
    lines.append("xdecap vcc_die vdd_die vss_die decap")
    lines += supply("bias")
    lines.append("xbias vcc_bias vss_die vbt bias")
    return lines


# SLICER BANK

def slicer_lines(codes, clock=("sclkp", "sclkn")):
    lines = ["* SLICERS"]
    lines += supply("slicers", ("vcc", "vdd"))
    for phase, level in SLICERS:
        clkp, clkn = clock if phase == "i" else clock[::-1]
        bits = " ".join(tie(b) for b in code_bits(codes.slicer.get((phase, level), 0)))
        lines.append(f"xs_{phase}_{level} dp dn {clkp} {clkn} {bits} t_{phase}_{level}p t_{phase}_{level}n "
                     f"vbt vcc_slicers vdd_slicers vss_die slicer")
    return lines


def xor_lines():
    """LSB = t_low XOR t_high and MSB = t_mid through the same cell with b held at 0."""
    lines = ["* GRAY DECODE"]
    lines += supply("xor")
    for phase in ("i", "q"):
        lines.append(f"xx_{phase}_lsb t_{phase}_lowp t_{phase}_lown t_{phase}_highp t_{phase}_highn "
                     f"{phase}_lsbp {phase}_lsbn vbt vcc_xor vss_die xor_cml")
        lines.append(f"xx_{phase}_msb t_{phase}_midp t_{phase}_midn {XOR_LOW} "
                     f"{phase}_msbp {phase}_msbn vbt vcc_xor vss_die xor_cml")
    return lines


# The MSB buffer holds b at 0 with bp on vbt and bn on the rail, so y = a with the XOR's own delay.
XOR_LOW = "vbt vcc_xor"


# MEASUREMENT DECKS

def deck(title, header, netlist, lines, control):
    channel = ROOT / "benches" / "channel.sp"
    return "\n".join([title, header, netlist, f".include {channel}", *lines,
                      ".control", *control, ".endc", ".end"]) + "\n"


def static_slicer_clock():
    """A held slicer clock for benches that only need the slicers as a load."""
    return ["vsclkp sclkp 0 {vdd-1.2+0.15}",
            "vsclkn sclkn 0 {vdd-1.2-0.15}"]


def step_lines(codes, level, delay):
    """Transmitter step to one level (3 or 1) through channel, pads and front end into the slicers."""
    swing = sources.SWING * level / 3
    lines = common_lines()
    lines.append(sources.transmitter_pulse("tx", "txp", "txn", swing=swing, delay=delay, step=True).rstrip())
    lines.append("xchannel txp txn padp padn channel")
    lines += front_end_lines(codes)
    lines += static_slicer_clock()
    lines += slicer_lines(codes)
    return lines


# CLOCK PATH

CLOCK_FIRST = 0.0

def clock_lines(delay, ramp=False):
    """Bench 8 GHz clock into the slicer clock buffer and the first divider.

    With ramp the clock's common mode rises with the rails, so the bench never drives the
    buffer's bases above a rail that is still at zero.
    """
    if ramp:
        text = sources.clock("ck", "ckp", "ckn", delay=delay, swing=CLOCK_SWING, common_mode="0")
        lines = [text.replace(" 0 pulse(", " ck_common pulse(").rstrip(),
                 f"vck_common ck_common 0 pwl(0 0 {POWER_UP:.4g} {CLOCK_COMMON_MODE})"]
    else:
        lines = [sources.clock("ck", "ckp", "ckn", delay=delay, swing=CLOCK_SWING,
                               common_mode=CLOCK_COMMON_MODE).rstrip()]
    lines += supply("ck8")
    lines.append("xck8 ckp ckn sclkp sclkn vbt vcc_ck8 vss_die clkbuf_cml slicer=1")
    return lines


def divider_load_lines():
    """The first divider on the slicer clock, held in reset, as the clock deck's load."""
    return ["xd4 sclkp sclkn vdd_die d4_ip d4_in d4_qp d4_qn vbt vcc_die vdd_die vss_die div2_cml units=2"]


# LANE

PREAMBLE = 32                       # symbols before the compare starts
SYMBOLS = 320
CTLE_CODE = 2
POWER_UP = 0.5e-9
RESET_RELEASE = 0.8e-9              # CML dividers
WORD_RESET_RELEASE = 1.2e-9         # CMOS divider, once the 2 GHz clock runs
BRANCH = ("i", "msb", 0, 0)         # the 2 GHz output carried to 250 MHz

# 4 GHz demux of each stream: I data is launched on the 8 GHz rise, so the phase toggling on the
# fall (qq) samples it midway, and the other way round for Q.
DEMUX4_CLOCK = {"i": "c4q", "q": "c4i"}
DIVIDER2_INPUT = "c4i"
DIVIDER2_OUTPUT = ("d2_ip", "d2_in")


def lane_symbols(count=SYMBOLS):
    return sources.gray_symbols(sources.prbs7(2 * count))


def stream4(phase, bit, j):
    return f"s4_{phase}_{bit}_{j}"


def stream2(phase, bit, j, k):
    return f"s2_{phase}_{bit}_{j}{k}"


def streams4():
    return [stream4(phase, bit, j) for phase, bit in STREAMS for j in (0, 1)]


def streams2():
    return [stream2(phase, bit, j, k) for phase, bit in STREAMS for j in (0, 1) for k in (0, 1)]


def reset_lines():
    lines = ["* RESETS"]
    for name, release in (("rst", RESET_RELEASE), ("rstw", WORD_RESET_RELEASE)):
        lines.append(f"v{name} {name}_source 0 pwl(0 {{vcmos}} {release:.4g} {{vcmos}} {release + 20e-12:.4g} 0)")
        lines.append(f"r{name} {name}_source {name} 100")
    return lines


def demux_lines():
    lines = ["* CML DIVIDERS AND CLOCK BUFFERS"]
    lines += supply("div", ("vcc", "vdd"))
    lines += supply("clk")
    lines.append("xd4 sclkp sclkn rst d4_ip d4_in d4_qp d4_qn vbt vcc_div vdd_div vss_die div2_cml units=2")
    lines.append("xcb4i d4_ip d4_in c4ip c4in vbt vcc_clk vss_die clkbuf_cml")
    lines.append("xcb4q d4_qp d4_qn c4qp c4qn vbt vcc_clk vss_die clkbuf_cml")
    lines.append(f"xd2 {DIVIDER2_INPUT}p {DIVIDER2_INPUT}n rst d2_ip d2_in d2_qp d2_qn vbt vcc_div vdd_div "
                 "vss_die div2_cml units=1")
    lines.append(f"xcb2 {DIVIDER2_OUTPUT[0]} {DIVIDER2_OUTPUT[1]} c2p c2n vbt vcc_clk vss_die clkbuf_cml")

    lines += ["* DEMUX TREE"]
    lines += supply("demux")
    for phase, bit in STREAMS:
        clock = DEMUX4_CLOCK[phase]
        first = [stream4(phase, bit, j) for j in (0, 1)]
        lines.append(f"xm4_{phase}_{bit} {phase}_{bit}p {phase}_{bit}n {clock}p {clock}n "
                     f"{first[0]}p {first[0]}n {first[1]}p {first[1]}n vbt vcc_demux vss_die demux_cml units=2")
        for j, name in enumerate(first):
            second = [stream2(phase, bit, j, k) for k in (0, 1)]
            lines.append(f"xm2_{phase}_{bit}_{j} {name}p {name}n c2p c2n "
                         f"{second[0]}p {second[0]}n {second[1]}p {second[1]}n vbt vcc_demux vss_die "
                         "demux_cml units=1")
    return lines


def cmos_lines():
    lines = ["* CML TO CMOS"]
    lines += supply("c2c", ("vcc", "vdd"))
    lines.append("xc2c_clock c2p c2n clk2g vbt vcc_c2c vdd_c2c vss_die cml2cmos_clock")
    branch = stream2(*BRANCH)
    for name in streams2():
        lines.append(f"xc2c_{name} {name}p {name}n b_{name} vbt vcc_c2c vdd_c2c vss_die cml2cmos")
        if name != branch:
            lines.append(f"xw_{name} b_{name} vss_die cparasitic c={DESER_INPUT_FARADS}")

    lines += ["* DESERIALISER AND WORD CLOCKS"]
    lines += supply("deser", ("vdd",))
    lines += supply("wordclock", ("vdd",))
    word = " ".join(f"w{bit}" for bit in range(7, -1, -1))
    lines.append(f"xdeser b_{branch} clk2g clk250 {word} vdd_deser vss_die deser8")
    lines.append("xwordclock clk2g rstw clk250 clk125 vdd_wordclock vss_die div_cmos")
    return lines


# Ammeters and what each one feeds, with the count it stands for in the energy sum
SUPPLIES = [
    ("fe", "vcc", 1), ("fe", "vdd", 1), ("bias", "vcc", 1), ("ck8", "vcc", 1),
    ("slicers", "vcc", 1), ("slicers", "vdd", 1), ("xor", "vcc", 1),
    ("div", "vcc", 1), ("div", "vdd", 1), ("clk", "vcc", 1), ("demux", "vcc", 1),
    ("c2c", "vcc", 1), ("c2c", "vdd", 1), ("deser", "vdd", 16), ("wordclock", "vdd", 1),
]


def lane_lines(codes, clock_delay, symbols, pad_common_mode):
    """The whole lane, powered up from zero (run with uic).

    The operating point of the whole lane did not converge, so the rails ramp up instead and the
    pads start at their common mode, which the 10 nF coupling capacitors then hold.
    """
    lines = common_lines(ramp=True)
    lines.append(f".ic v(padp)={pad_common_mode:.4g} v(padn)={pad_common_mode:.4g}")
    lines.append(sources.transmitter("tx", "txp", "txn", symbols, delay=TX_DELAY).rstrip())
    lines.append("xchannel txp txn padp padn channel")
    lines += front_end_lines(codes)
    lines += clock_lines(clock_delay, ramp=True)
    lines += slicer_lines(codes)
    lines += xor_lines()
    lines += reset_lines()
    lines += demux_lines()
    lines += cmos_lines()
    return lines


def lane_vectors():
    nets = ["dp", "dn", "sclkp", "sclkn", "c4ip", "c4in", "c4qp", "c4qn", "c2p", "c2n",
            "clk2g", "clk250", "vcc_die", "vdd_die", "vss_die"]
    nets += [f"{phase}_{bit}{side}" for phase, bit in STREAMS for side in "pn"]
    nets += [f"{name}{side}" for name in streams4() + streams2() for side in "pn"]
    nets += [f"w{bit}" for bit in range(8)]
    nets.append(f"b_{stream2(*BRANCH)}")
    currents = [f"i(vi_{name}_{rail})" for name, rail, _ in SUPPLIES]
    return [f"v({net})" for net in nets] + currents


def stop_time(symbols):
    return TX_DELAY + len(symbols) * UI + 2.0e-9
