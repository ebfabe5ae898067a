#!/usr/bin/env python3
"""Receiver model bench."""

import copy
import math
import os
import re
import resource
import string
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from model import debye, params as model_params, receiver  # noqa: E402
import comparator_offset  # noqa: E402
import tones  # noqa: E402

LIQUID = debye.WATER_25C

LO_HZ = (2.9e9, 9.1e9)
IF_HZ = np.array([100e6, 300e6, 500e6, 700e6, 900e6])
NEWMAN_DEG = np.array([0.0, 36.0, 144.0, 324.0, 576.0])
CONV_EMF = 6.324e-3
MIXER_EMF = 3e-3
MIXER_SOURCE_OHM = 20.0
MID_CODE = 32

# one settling span, then one whole period of the 100 MHz tone spacing
SETTLE = 5e-9
WINDOW = 10e-9
MARGIN = 0.2e-9

LNA_POINTS = 81
LNA_START = 2.0e9
LNA_STOP = 10.0e9

# nodes that the rest point sets: block outputs and every node inside a block
# Nodes driven by a source are left out, because setting them as well slowed every operating
# point at typ tenfold. The trim DAC's inner nodes follow the code, and the quad bases the held
# LO state, so the decks that move them leave them free.
REST_NODES = ("ibias", "ibmix", "ibmixq", "iblna", "ibbuf", "ibdac", "vcas", "vrf", "vlo", "vloq",
              "ifp", "ifn", "outp", "outn")
HELD_NODES = ("xmix.lobp", "xmix.lobn")
CODE_NODES = ("xdac.halfb", "xdac.sh", "xdac.cp", "xdac.cn") + tuple(
    name for bit in range(6) for name in (f"xdac.d{bit}b", f"xdac.s{bit}"))

# fixed mismatch seeds of the comparator's trip-point search, the first samples of its own rows
COMPARATOR_SEEDS = (1, 2, 3, 4, 5)

# 16 states moved the DSB factor by 0.4 dB against 64, and 32 came within 0.01 dB
LO_STATES = 32

BOLTZMANN = 1.380649e-23
T0 = 290.0
DECK_SECONDS = 900
FAULTS = re.compile(r"error|abort|too small|can't find|cannot|not found|no convergence",
                    re.IGNORECASE)


class BenchError(Exception):
    pass


class Deck(string.Template):
    delimiter = "@"


# Corner and files

class Setting:
    """Files and corner values that signoff hands to a command bench."""

    def __init__(self):
        self.header = self.file("SIGNOFF_HEADER")
        self.netlist = self.file("SIGNOFF_NETLIST")
        self.folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
        if not os.path.isdir(self.folder):
            raise BenchError(f"SIGNOFF_DIR {self.folder} is not a folder")
        self.corner = self.text("SIGNOFF_CORNER")
        self.vddd = self.number("SIGNOFF_VDDD")
        self.pdk = self.text("PDK_ROOT")

    @staticmethod
    def text(name):
        value = os.environ.get(name, "")
        if not value:
            raise BenchError(f"{name} is not set")
        return value

    @classmethod
    def file(cls, name):
        path = cls.text(name)
        if not os.path.isfile(path):
            raise BenchError(f"{name} names {path}, which does not exist")
        return path

    @classmethod
    def number(cls, name):
        text = cls.text(name)
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{name} is {text!r}, not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        return value

    def path(self, name):
        return os.path.join(self.folder, name)

    def fill(self, text, **values):
        return Deck(text).substitute(header=self.header, netlist=self.netlist, root=ROOT,
                                     folder=self.folder, **values)


# ngspice runs

def run_deck(setting, name, text):
    """Write and run one deck in batch mode, and return its log."""
    deck = setting.path(f"{name}.sp")
    log_path = setting.path(f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"  {name}: started", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=setting.folder, capture_output=True,
                                text=True, timeout=DECK_SECONDS)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {DECK_SECONDS} s") from None
    log = result.stdout + result.stderr
    with open(log_path, "w") as handle:
        handle.write(log)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    # refuse a run that stopped or complained
    faults = [line.strip() for line in log.splitlines() if FAULTS.search(line)]
    if result.returncode != 0 or faults:
        shown = "\n    ".join(faults[:8]) or f"exit status {result.returncode}"
        raise BenchError(f"{name}: ngspice failed, see {log_path}\n    {shown}")
    if "Transient op started" in log:
        print(f"  {name}: note: an operating point needed ngspice's transient fallback", flush=True)
    print(f"  {name}: done in {seconds:.1f} CPU s", flush=True)
    return log


def read_columns(path, count):
    """Columns of a wrdata file written with one scale and a line of vector names."""
    if not os.path.isfile(path):
        raise BenchError(f"{path} was not written, so a measure is missing")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[1] != count or data.shape[0] < 2:
        raise BenchError(f"{path}: expected {count} columns and at least two rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value is not finite")
    return data.T


def finite(name, value):
    value = np.asarray(value)
    if value.size == 0 or not np.all(np.isfinite(value)):
        raise BenchError(f"{name} is not finite: {value}")
    return value


def lo_name(lo):
    return f"lo{lo / 1e6:.0f}"


def ghz(frequency):
    return f"{frequency / 1e9:g} GHz"


# Decks

HEAD = """\
.include @header
.include @netlist
"""

WRITE = """\
set wr_singlescale
set wr_vecnames
"""

LNA_DECK = """\
* LNA gain, output impedance and noise into both mixers, LO static
""" + HEAD + """\
.include @root/ip/lna.spice

* KLU breaks .noise
.option sparse

vsupply vdd 0 {vdd}

* IBIAS from a supply of its own, one for each copy of the LNA
vibsup ibsup 0 5
iibias ibsup ibias 100u
ribias ibsup ibias 1meg
iibias2 ibsup ibias2 100u
ribias2 ibsup ibias2 1meg

* bias block of the loaded LNA
xbias ibias vdd 0 vcas vrf vloi vloq ib_lna ib_i ib_q ib_buf ib_dac bias
rbuf ib_buf 0 1k
rdac ib_dac 0 1k

* 50 ohm source held at 290 K, with the bench's and the macro's wire at the pin
* The noise factor is defined for a 290 K source, so the resistor is not heated to the corner.
vsource source 0 dc 0 ac 1
rsource source rfin 50 temp=16.85
cwire rfin 0 30f
cwrf rfin 0 10f

* LNA into both mixers through the estimated wire, LO pins on their 50 ohm sources
xlna rfin lnaout vcas ib_lna vdd 0 lna
cwlna lnaout 0 40f
xmixer_i lnaout loip loin ifip ifin vrf vloi ib_i vdd 0 mixer
xmixer_q lnaout loqp loqn ifqp ifqn vrf vloq ib_q vdd 0 mixer
rloip loip 0 50
rloin loin 0 50
rloqp loqp 0 50
rloqn loqn 0 50

* the same LNA unloaded, for the Thevenin source that the mixers see
xbias2 ibias2 vdd 0 vcas2 vrf2 vloi2 vloq2 ib_lna2 ib_i2 ib_q2 ib_buf2 ib_dac2 bias
rmixi2 ib_i2 0 1k
rmixq2 ib_q2 0 1k
rbuf2 ib_buf2 0 1k
rdac2 ib_dac2 0 1k
vsource2 source2 0 dc 0 ac 1
rsource2 source2 rfin2 50
cwire2 rfin2 0 30f
cwrf2 rfin2 0 10f
xlna2 rfin2 lnaout2 vcas2 ib_lna2 vdd 0 lna
cwlna2 lnaout2 0 40f
iprobe 0 lnaout2 dc 0 ac 0

.control
""" + WRITE + """\

* loaded output and open-circuit output, 1 V of source EMF
ac lin @points @start @stop
let load_re = real(v(lnaout))
let load_im = imag(v(lnaout))
let open_re = real(v(lnaout2))
let open_im = imag(v(lnaout2))
wrdata @folder/lna_ac.txt load_re load_im open_re open_im

* output impedance, 1 A into the unloaded output
alter vsource2 acmag = 0
alter iprobe acmag = 1
ac lin @points @start @stop
let zout_re = real(v(lnaout2))
let zout_im = imag(v(lnaout2))
wrdata @folder/lna_zout.txt zout_re zout_im

* input noise of the loaded LNA, referred to the source EMF
noise v(lnaout) vsource lin @points @start @stop
setplot previous
wrdata @folder/lna_noise.txt inoise_spectrum
.endc
.end
"""

MIXER_FIXTURE = """\
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* IBIAS from a supply of its own
vibsup ibsup 0 5
iibias ibsup ibias 100u
ribias ibsup ibias 1meg

* bias block, its unused outputs into their usual loads
xbias ibias vdda 0 vcas vrf vlo vloq iblna ibmix ibmixq ibbuf ibdac bias
rlna iblna 0 1k
rmixq ibmixq 0 1k

* mixer, trim DAC and buffer, wired as in the macro
xmix rf lop lon ifp ifn vrf vlo ibmix vdda 0 mixer
xdac ifp ifn d0 d1 d2 d3 d4 d5 half ibdac vdda vddd 0 trim_dac
xbuf ifp ifn outp outn ibbuf vdda 0 buffer
@comparator
* trim code and HALF through 50 ohm
@code_lines
* wires estimated in the macro
cwifp ifp 0 25f
cwifn ifn 0 25f
cwoutp outp 0 30f
cwoutn outn 0 30f
cwlop lop 0 15f
cwlon lon 0 15f

* output load
rload outp outn 1k
cloadp outp 0 0.5p
cloadn outn 0 0.5p
"""

COMPARATOR = """
* comparator input filters on the outputs, clock stopped
xcmp outp outn cmpclk dec vdda 0 comparator
vcmpclk cmpclk 0 0

* start from the rest points of the fixture without the comparator and of the comparator alone
* From zero, the operating point with the comparator failed in gmin and source stepping alike.
* The inner nodes are set too, because with the outer ones alone every operating point at fast
* went through gmin stepping.
.nodeset
@nodeset
.ic v(xcmp.q)=0

"""

REST_DECK = """\
* Rest point of the mixer, DAC and buffer without the comparator
""" + HEAD + MIXER_FIXTURE + """
* LO pins at rest on their 50 ohm sources, RF pin on 20 ohm
rlop lop 0 50
rlon lon 0 50
rrf rf 0 20

.control
op
print all
.endc
.end
"""

COMPARATOR_REST_DECK = """\
* Rest point of the comparator alone at the outputs' rest voltages
""" + HEAD + """\
vdda vdda 0 {vdd}
voutp outp 0 @outp
voutn outn 0 @outn
xcmp outp outn cmpclk dec vdda 0 comparator
vcmpclk cmpclk 0 0

* settle the latch low, as the transient runs hold it, not on its metastable point
.nodeset v(xcmp.q)=0

.control
op
print all
.endc
.end
"""

MIXER_TRAN_DECK = """\
* Mixer and buffer gain at five tones, trim at mid code with HALF
""" + HEAD + MIXER_FIXTURE + """
* LO from 50 ohm, 0.6 V peak open circuit
vlop lop_src 0 sin(0 0.6 @f_lo 0 0 0)
vlon lon_src 0 sin(0 0.6 @f_lo 0 0 180)
rlop lop_src lop 50
rlon lon_src lon 50

* five tones at LO + 100 to 900 MHz, Newman phases
* 20 ohm stands for the output of the LNA's emitter follower, which drives the mixer.
@tone_sources
rrf rf_src rf 20

.control
""" + WRITE + """\
save v(rf) v(ifp) v(ifn) v(outp) v(outn) v(xmix.lobp) v(xmix.lobn)
tran 2p @stop @start @step
wrdata @folder/mixer_@lo.txt v(rf) v(ifp) v(ifn) v(outp) v(outn) v(xmix.lobp) v(xmix.lobn)
.endc
.end
"""

MIXER_NOISE_DECK = """\
* Mixer noise at held LO states, trim at mid code with HALF
""" + HEAD + MIXER_FIXTURE + """
* KLU breaks .noise
.option sparse

* LO pins at rest on their 50 ohm sources
rlop lop 0 50
rlon lon 0 50

* RF from 20 ohm held at 290 K
vrf rf_src 0 dc 0 ac 1
rrf rf_src rf 20 temp=16.85

* quad bases held apart by the LO state
* The LO pins are coupled through capacitors, so a dc level on them would not reach the quad.
* The 1 kH inductor forces the operating point and is open at every analysis frequency.
vhold hold xmix.lobn dc 0
lhold xmix.lobp hold 1k

.control
""" + WRITE + """\
@states
.endc
.end
"""

MIXER_STATE = """\
alter vhold dc = @hold
ac lin 5 @start @stop
let gain_re = real(v(ifp) - v(ifn))
let gain_im = imag(v(ifp) - v(ifn))
wrdata @folder/mixnoise_@{lo}_gain@index.txt gain_re gain_im
noise v(ifp,ifn) vrf lin 5 @start @stop
setplot previous
wrdata @folder/mixnoise_@{lo}_noise@index.txt onoise_spectrum
"""

DAC_DECK = """\
* Trim DAC sweep, LO held at rest
""" + HEAD + MIXER_FIXTURE + """
* LO pins at rest on their 50 ohm sources, RF pin on 20 ohm
rlop lop 0 50
rlon lon 0 50
rrf rf 0 20

* converge the outputs to microvolts
* With the default reltol a 1 V node may stop 0.1 mV short, which read as 0.03 LSB of DNL.
.option reltol=1e-5

.control
@points
.endc
.end
"""

DAC_POINT = """\
@alters
op
let @name = v(outp) - v(outn)
print @name
"""

CONV_DECK = """\
* Conversion gain of five tones in the macro, trim at mid code with HALF
""" + HEAD + """\
.include @root/ip/mosprism_rx.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* macro, enabled from the start, trim at mid code with HALF
xrx vdda vddd 0 rfin loip loin loqp loqn ibias outp outn
+ logic_hi logic_lo logic_hi logic_lo logic_lo logic_lo logic_lo logic_lo logic_hi dec mosprism_rx
vlogic_hi logic_hi_src 0 {vddd}
rlogic_hi logic_hi_src logic_hi 50
vlogic_lo logic_lo_src 0 0
rlogic_lo logic_lo_src logic_lo 50

* hold the comparator latch low for the operating point
.ic v(xrx.xcmp.q)=0

* IBIAS from a supply of its own
vibsup ibsup 0 5
iibias ibsup ibias 100u
ribias ibsup ibias 1meg

* LO from 50 ohm, 0.6 V peak open circuit, Q in quadrature
vloip loip_src 0 sin(0 0.6 @f_lo 0 0 0)
vloin loin_src 0 sin(0 0.6 @f_lo 0 0 180)
vloqp loqp_src 0 sin(0 0.6 @f_lo 0 0 90)
vloqn loqn_src 0 sin(0 0.6 @f_lo 0 0 270)
rloip loip_src loip 50
rloin loin_src loin 50
rloqp loqp_src loqp 50
rloqn loqn_src loqn 50

* five tones at LO + 100 to 900 MHz, -40 dBm incident each, Newman phases
@tone_sources
rrfsrc rf_src rfin 50
crfwire rfin 0 30f

* output load
rload outp outn 1k
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
save v(outp) v(outn)
tran 2p @stop @start @step
wrdata @folder/conv_@lo.txt v(outp,outn)
.endc
.end
"""


def code_lines(setting, code, half):
    """Sources and 50 ohm resistors that drive the trim code and HALF."""
    lines = []
    for bit in range(6):
        lines.append(f"vd{bit} d{bit}_src 0 dc {setting.vddd if code >> bit & 1 else 0.0:g}")
        lines.append(f"rd{bit} d{bit}_src d{bit} 50")
    lines.append(f"vhalf half_src 0 dc {setting.vddd if half else 0.0:g}")
    lines.append("rhalf half_src half 50")
    return "\n".join(lines) + "\n"


def tone_sources(lo, emf):
    """Five sine sources in series, from ground to node rf_src."""
    lines = []
    for index, (f_if, phase) in enumerate(zip(IF_HZ, NEWMAN_DEG)):
        low = "0" if index == 0 else f"rf{index}"
        high = "rf_src" if index == len(IF_HZ) - 1 else f"rf{index + 1}"
        lines.append(f"vt{index + 1} {high} {low} sin(0 {emf:g} {lo + f_if:.6g} 0 0 {phase:g})")
    return "\n".join(lines)


def fixture(setting, code, half, rest=None, free=()):
    """Trim lines of the mixer fixture, with the comparator once the rest point is known."""
    values = {"code_lines": code_lines(setting, code, half), "comparator": "\n"}
    if rest is not None:
        nodes = [f"v({node})={value:.9g}" for node, value in rest.items()
                 if (node in REST_NODES or "." in node) and node not in free]
        lines = ["+ " + " ".join(nodes[start:start + 6]) for start in range(0, len(nodes), 6)]
        values["comparator"] = Deck(COMPARATOR).substitute(nodeset="\n".join(lines))
    return values


def transient_span(lo, divisor):
    """Stop, start of the saved record and step limit of a short transient."""
    step = 1.0 / (divisor * (lo + 1e9))
    return {"stop": f"{SETTLE + WINDOW:g}", "start": f"{SETTLE - MARGIN:g}", "step": f"{step:.6g}"}


# Block runs

def lna_block(setting):
    """LNA gain, available gain and noise factor from 2 to 10 GHz."""
    run_deck(setting, "lna", setting.fill(LNA_DECK, points=LNA_POINTS, start=f"{LNA_START:g}",
                                          stop=f"{LNA_STOP:g}"))
    freq, load_re, load_im, open_re, open_im = read_columns(setting.path("lna_ac.txt"), 5)
    zout_freq, zout_re, zout_im = read_columns(setting.path("lna_zout.txt"), 3)
    noise_freq, inoise = read_columns(setting.path("lna_noise.txt"), 2)
    for other in (zout_freq, noise_freq):
        if len(other) != len(freq) or np.any(np.abs(other - freq) > 1.0):
            raise BenchError("lna: the AC and noise runs do not share one frequency grid")

    # refer the loaded output to the incident wave, half the source EMF
    gain = (load_re + 1j * load_im) / 0.5
    return {
        "freq_hz": finite("LNA frequency", freq),
        "gain": finite("LNA gain", gain),
        "available_gain": available_gain(freq, open_re + 1j * open_im, zout_re),
        "factor": noise_factor(inoise, 50.0),
        "zout": zout_re + 1j * zout_im,
    }


def available_gain(freq, open_voltage, zout_re, source_ohm=50.0):
    """Available gain from the open-circuit output per volt of source EMF and the output resistance."""
    zout_re = np.asarray(zout_re, dtype=float)
    if np.any(zout_re <= 0):
        bad = np.asarray(freq)[np.argmax(zout_re <= 0)]
        raise BenchError(f"lna: output resistance is not positive at {ghz(bad)}, "
                         "so the available gain is undefined")

    # available power over the source's available power, EMF^2 / (4 R) each
    return finite("LNA available gain", source_ohm * np.abs(open_voltage)**2 / zout_re)


def noise_factor(input_noise, source_ohm):
    """Noise factor from the input-referred noise EMF density of a source held at 290 K."""
    return finite("noise factor", np.asarray(input_noise)**2 / (4.0 * BOLTZMANN * T0 * source_ohm))


def node_voltages(name, log):
    """Circuit node voltages printed by an operating point, without devices' internal nodes."""
    voltages = {}
    for node, value in re.findall(r"^(\S+) = (\S+)\s*$", log, re.MULTILINE):
        if "#" in node or node.startswith(("n.", "q.")):
            continue
        try:
            voltages[node] = float(value)
        except ValueError:
            raise BenchError(f"{name}: {node} = {value} is not a number") from None
    finite(f"{name} operating point", list(voltages.values()))
    return voltages


def rest_point(setting):
    """Node voltages of the mixer fixture at mid code with HALF, and of the comparator beside it."""
    text = setting.fill(REST_DECK, **fixture(setting, MID_CODE, True))
    rest = node_voltages("rest", run_deck(setting, "rest", text))
    for node in ("ifp", "ifn", "outp", "outn", "vrf", "vlo"):
        if node not in rest:
            raise BenchError(f"rest: no operating point printed for {node}")

    # add the comparator's own nodes, which draw no dc current from the outputs
    text = setting.fill(COMPARATOR_REST_DECK, outp=f"{rest['outp']:.9g}", outn=f"{rest['outn']:.9g}")
    comparator = node_voltages("rest_cmp", run_deck(setting, "rest_cmp", text))
    if not any(node.startswith("xcmp.") for node in comparator):
        raise BenchError("rest_cmp: no comparator node printed")
    for node, value in comparator.items():
        rest.setdefault(node, value)
    return rest


def mixer_transient(setting, lo, rest):
    """Mixer and buffer gain at each IF tone, and the quad's base drive over one LO period."""
    text = setting.fill(MIXER_TRAN_DECK, **fixture(setting, MID_CODE, True, rest), f_lo=f"{lo:g}",
                        tone_sources=tone_sources(lo, MIXER_EMF), lo=lo_name(lo),
                        **transient_span(lo, 25.0))
    run_deck(setting, f"mixer_{lo_name(lo)}", text)
    t, rf, ifp, ifn, outp, outn, basep, basen = read_columns(setting.path(f"mixer_{lo_name(lo)}.txt"), 8)

    # take every phasor on one time base, so the phase of the IF against the RF keeps its delay
    try:
        rf_phasor = tones.tone_phasors(t, rf, lo + IF_HZ, WINDOW)
        if_phasor = tones.tone_phasors(t, ifp - ifn, IF_HZ, WINDOW)
        out_phasor = tones.tone_phasors(t, outp - outn, IF_HZ, WINDOW)
    except tones.MeasureError as error:
        raise BenchError(f"mixer at {ghz(lo)}: {error}") from None

    # sample the differential base drive over the last LO period
    period = 1.0 / lo
    instants = t[-1] - period + np.arange(LO_STATES) * period / LO_STATES
    drive = np.interp(instants, t, basep - basen)
    return {
        "mixer": finite("mixer gain", if_phasor / rf_phasor),
        "buffer": finite("buffer gain", out_phasor / if_phasor),
        "drive": finite("LO drive", drive),
    }


def mixer_noise(setting, lo, drive, rest):
    """DSB noise factor of the mixer at each IF tone from held LO states, an estimate."""
    start, stop = f"{lo + IF_HZ[0]:.6g}", f"{lo + IF_HZ[-1]:.6g}"
    states = "".join(Deck(MIXER_STATE).substitute(hold=f"{hold:.6g}", start=start, stop=stop,
                                                  folder=setting.folder, lo=lo_name(lo),
                                                  index=f"{index:02d}")
                     for index, hold in enumerate(drive))
    text = setting.fill(MIXER_NOISE_DECK, **fixture(setting, MID_CODE, True, rest, HELD_NODES),
                        states=states)
    run_deck(setting, f"mixnoise_{lo_name(lo)}", text)

    gains = []
    noise_power = []
    for index in range(len(drive)):
        prefix = setting.path(f"mixnoise_{lo_name(lo)}")
        freq, gain_re, gain_im = read_columns(f"{prefix}_gain{index:02d}.txt", 3)
        noise_freq, onoise = read_columns(f"{prefix}_noise{index:02d}.txt", 2)
        if len(freq) != len(IF_HZ) or len(noise_freq) != len(IF_HZ):
            raise BenchError(f"mixer noise at {ghz(lo)}: state {index} has {len(freq)} frequencies")
        gains.append(gain_re + 1j * gain_im)
        noise_power.append(onoise**2)

    return dsb_factor(gains, noise_power, MIXER_SOURCE_OHM)


def dsb_factor(gains, noise_power, source_ohm):
    """DSB noise factor from the gain and output noise at states evenly spread over one LO period.

    The fundamental of the held-state gain is the conversion gain into either sideband, and the
    mean output noise folds every harmonic band in. ngspice has no periodic noise analysis, so
    this is an estimate.
    """
    gains = np.asarray(gains, dtype=complex)
    noise_power = np.asarray(noise_power, dtype=float)
    if gains.ndim != 2 or gains.shape != noise_power.shape or len(gains) < 4:
        raise BenchError(f"mixer noise: gains {gains.shape} and noise {noise_power.shape} "
                         "need at least four states of equal length")

    # weight the states over the LO cycle
    # The states are solved at the RF frequency, because at IF the RF coupling and the pair's
    # bias network would read ten times their reactance. The IF side's own noise and the signal
    # share the IF nodes' impedance, so their ratio holds.
    phase = np.exp(-2j * math.pi * np.arange(len(gains)) / len(gains))
    conversion = np.abs(np.mean(gains * phase[:, None], axis=0))
    output_noise = np.mean(noise_power, axis=0)
    source_noise = 4.0 * BOLTZMANN * T0 * source_ohm
    return finite("mixer DSB noise factor", output_noise / (2.0 * conversion**2 * source_noise))


def dac_sweep(setting, rest):
    """Differential output at every trim code with HALF off, and the shift that HALF gives."""
    points = []
    for code, half in [(code, False) for code in range(64)] + [(MID_CODE, True)]:
        alters = [f"alter vd{bit} dc = {setting.vddd if code >> bit & 1 else 0.0:g}" for bit in range(6)]
        alters.append(f"alter vhalf dc = {setting.vddd if half else 0.0:g}")
        name = f"dac_{code}_{'half' if half else 'off'}"
        points.append(Deck(DAC_POINT).substitute(alters="\n".join(alters), name=name))
    text = setting.fill(DAC_DECK, **fixture(setting, MID_CODE, True, rest, CODE_NODES),
                        points="".join(points))
    return read_dac(run_deck(setting, "dac", text))


def read_dac(log):
    """Differential output of each code with HALF off, and the shift of HALF at mid code."""
    found = {}
    for code, state, value in re.findall(r"^dac_(\d+)_(half|off) = (\S+)\s*$", log, re.MULTILINE):
        try:
            found[(int(code), state == "half")] = float(value)
        except ValueError:
            raise BenchError(f"dac: code {code} printed {value!r}, not a number") from None
    wanted = [(code, False) for code in range(64)] + [(MID_CODE, True)]
    missing = [point for point in wanted if point not in found]
    if missing:
        raise BenchError(f"dac: no output printed for (code, HALF) {missing}")
    out = finite("DAC sweep", [found[(code, False)] for code in range(64)])
    half = found[(MID_CODE, True)] - found[(MID_CODE, False)]
    return {"code": list(range(64)), "out_v": out, "half_v": float(finite("HALF shift", half))}


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise BenchError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def comparator_pair(setting):
    """Input pair size from the netlist and the kit's threshold mismatch for that device."""
    with open(setting.netlist) as handle:
        text = handle.read().replace("\n+", " ")
    body = re.search(r"^\.subckt\s+comparator\s+(.*?)^\.ends", text,
                     re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise BenchError(f"{setting.netlist}: no comparator subcircuit")
    lines = [line.lower().split() for line in body.group(1).splitlines()]
    lines = [fields for fields in lines if fields and not fields[0].startswith("*")]
    inputs = lines[0][:2]

    # follow each input through its low-pass resistor to the gate it drives
    gates = {net: {net} for net in inputs}
    for fields in lines[1:]:
        if len(fields) > 3 and "rppd" in fields:
            for net in inputs:
                if net in fields[1:3]:
                    gates[net].add(fields[2] if fields[1] == net else fields[1])

    # sum the pmos devices on each side, fingers included
    pmos = r"sg13_(lv|hv)_pmos"
    sides = []
    flavours = set()
    for net in inputs:
        width = 0.0
        lengths = set()
        for fields in lines[1:]:
            model = next((field for field in fields[4:7] if re.fullmatch(pmos, field)), None)
            if model is None or fields[2] not in gates[net]:
                continue
            sizes = dict(item.split("=", 1) for item in fields if "=" in item)
            if "w" not in sizes or "l" not in sizes:
                raise BenchError(f"{setting.netlist}: {fields[0]} has no w or l")
            width += spice_number(sizes["w"]) * spice_number(sizes.get("m", "1"))
            lengths.add(round(spice_number(sizes["l"]) * 1e9))
            flavours.add(model[5:7])
        if width == 0.0 or len(lengths) != 1:
            raise BenchError(f"{setting.netlist}: no single-length pmos gate on comparator input {net}")
        sides.append((width * 1e6, lengths.pop() * 1e-3))
    if sides[0] != sides[1] or len(flavours) != 1:
        raise BenchError(f"comparator input pair is unequal: {sides}")

    # read the kit's threshold mismatch for that device
    # sg13g2_moshv_mismatch.lib sets sg13g2_hv_pmos_delvto_mm (sg13g2_moslv_mismatch.lib the lv one),
    # and sg13g2_moshv_mod_mismatch.lib divides it by sqrt(W L), in square microns, for each device.
    flavour = flavours.pop()
    library = os.path.join(setting.pdk, "ihp-sg13g2", "libs.tech", "ngspice", "models",
                           f"sg13g2_mos{flavour}_mismatch.lib")
    name = f"sg13g2_{flavour}_pmos_delvto_mm"
    try:
        with open(library) as handle:
            kit = handle.read()
    except OSError as error:
        raise BenchError(f"{library}: {error.strerror}") from None
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", kit, re.MULTILINE)
    if not match:
        raise BenchError(f"{library}: no {name}")
    device_avt = spice_number(match.group(1)) * 1e3

    # refer it to the pair
    # Each device draws its own threshold, so their difference spreads sqrt(2) times as far.
    return {"w_um": sides[0][0], "l_um": sides[0][1], "avt_mv_um": math.sqrt(2.0) * device_avt,
            "device_avt_mv_um": device_avt, "library": os.path.basename(library), "parameter": name}


def comparator_search(setting, seeds=COMPARATOR_SEEDS):
    """Offsets of the comparator alone from the trip-point search, one for each fixed mismatch seed."""
    with open(setting.header) as handle:
        nominal = handle.read()
    offsets = []
    runs = 0
    seconds = 0.0
    try:
        common_mode = comparator_offset.common_mode(setting.corner)
        for seed in seeds:
            header = setting.path(f"cmp_seed{seed}_header.spice")
            with open(header, "w") as handle:
                handle.write(comparator_offset.mismatch_header(nominal, seed))
            decide = comparator_offset.Comparator(setting.folder, header, setting.netlist, common_mode,
                                                  name=f"cmp_seed{seed}")
            offset, delay = comparator_offset.trip_point(decide, report=lambda line: None)
            runs += decide.runs
            seconds += decide.seconds
            print(f"  seed {seed}: offset {offset * 1e3:+.3f} mV, decision {delay * 1e9:.2f} ns "
                  f"after CMP_EN, {decide.runs} runs", flush=True)
            offsets.append(offset)
    except comparator_offset.OffsetError as error:
        raise BenchError(f"comparator search: {error}") from None
    if len(offsets) < 2:
        raise BenchError("comparator search: a sigma needs at least two seeds")
    print(f"  comparator search: {runs} runs in {seconds:.1f} CPU s", flush=True)
    return np.array(offsets)


def conversion(setting, lo):
    """Conversion gain of the transistor macro at each IF tone, in dB and complex."""
    text = setting.fill(CONV_DECK, f_lo=f"{lo:g}", tone_sources=tone_sources(lo, CONV_EMF),
                        lo=lo_name(lo), **transient_span(lo, 16.37))
    run_deck(setting, f"conv_{lo_name(lo)}", text)
    try:
        t, value = tones.read_wave(setting.path(f"conv_{lo_name(lo)}.txt"))
        phasor = tones.tone_phasors(t, value, IF_HZ, WINDOW)
    except tones.MeasureError as error:
        raise BenchError(f"conversion at {ghz(lo)}: {error}") from None
    gain_db = tones.gains_db(phasor, CONV_EMF / 2.0)

    # refer each tone to its incident wave on the same time base
    # A sine source of phase p has the phasor exp(j (p - pi/2)) against exp(j omega t).
    incident = CONV_EMF / 2.0 * np.exp(1j * (np.radians(NEWMAN_DEG) - math.pi / 2.0))
    return finite("conversion gain", gain_db), finite("conversion gain", phasor / incident)


# Model

def parameter_set(corner, lna, mixers, mixer_factor, dac, comparator):
    """Parameter file contents; the buffer's table is the mean of its two LO runs."""
    buffer = np.mean([mixers[lo]["buffer"] for lo in LO_HZ], axis=0)
    return {
        "corner": corner,
        "lna": {"freq_hz": lna["freq_hz"], "gain_re": lna["gain"].real, "gain_im": lna["gain"].imag},
        "mixer": [{"lo_hz": lo, "if_hz": IF_HZ, "gain_re": mixers[lo]["mixer"].real,
                   "gain_im": mixers[lo]["mixer"].imag} for lo in LO_HZ],
        "buffer": {"freq_hz": IF_HZ, "gain_re": buffer.real, "gain_im": buffer.imag},
        "noise": {"freq_hz": lna["freq_hz"], "lna_factor": lna["factor"],
                  "lna_gain": lna["available_gain"], "mixer_dsb_factor": mixer_factor},
        "dac": dac,
        "comparator": {key: comparator[key] for key in ("w_um", "l_um", "avt_mv_um")},
    }


def as_simulated(params, transistor):
    """Copy of the model whose mixer tables give the transistor conversion at the tones."""
    simulated = copy.deepcopy(params)
    for table in simulated["mixer"]:
        lo = table["lo_hz"]
        others = receiver.lna_gain(lo + IF_HZ, params) * receiver.buffer_gain(IF_HZ, params)
        gain = transistor[lo] / others
        table["if_hz"] = IF_HZ
        table["gain_re"] = gain.real
        table["gain_im"] = gain.imag
    return simulated


def write_plot_tables(setting, params, conv_db, sensor):
    """Tables that scripts/plot_model.py draws: gain at each tone, and the Debye case."""
    rows = []
    for lo in LO_HZ:
        model_db = receiver.gain_db(receiver.conversion_gain(IF_HZ, lo, params))
        rows.extend(zip([lo] * len(IF_HZ), IF_HZ, model_db, conv_db[lo]))
    np.savetxt(setting.path("model_gain.txt"), rows, fmt="%.6g",
               header="lo_hz if_hz model_db transistor_db")

    true, recovered = sensor["true"], sensor["recovered"]
    columns = [sensor["tones"]["rf_hz"], true.real, true.imag, recovered.real, recovered.imag]
    np.savetxt(setting.path("model_debye.txt"), np.column_stack(columns), fmt="%.9g",
               header="rf_hz true_re true_im recovered_re recovered_im")


def figure(label, name, value):
    print(label)
    print(f"{name} = {float(finite(name, value)):.4g}")


def span(numbers, digits=2):
    return f"{np.min(numbers):.{digits}f} to {np.max(numbers):.{digits}f}"


def values(numbers, scale=1.0, digits=2):
    return " ".join(f"{number * scale:.{digits}f}" for number in numbers)


def run():
    setting = Setting()
    print(f"model bench at corner {setting.corner}, in {setting.folder}", flush=True)

    # simulate the blocks
    print("block: LNA into both mixers, 2 to 10 GHz", flush=True)
    lna = lna_block(setting)
    print(f"  LNA gain dB {span(receiver.gain_db(lna['gain']))}, "
          f"available gain dB {span(10 * np.log10(lna['available_gain']))}, "
          f"noise figure dB {span(10 * np.log10(lna['factor']))}, "
          f"output resistance ohm {span(lna['zout'].real, 1)}", flush=True)

    print("block: mixer rest point, without the comparator", flush=True)
    rest = rest_point(setting)

    mixers = {}
    dsb = {}
    for lo in LO_HZ:
        print(f"block: mixer and buffer, LO {ghz(lo)}", flush=True)
        mixers[lo] = mixer_transient(setting, lo, rest)
        print(f"  mixer gain dB: {values(receiver.gain_db(mixers[lo]['mixer']))}", flush=True)
        print(f"  buffer gain dB: {values(receiver.gain_db(mixers[lo]['buffer']))}", flush=True)
        print(f"block: mixer noise at {LO_STATES} held LO states, LO {ghz(lo)}", flush=True)
        dsb[lo] = mixer_noise(setting, lo, mixers[lo]["drive"], rest)
        print(f"  mixer DSB noise figure dB, an estimate: {values(10 * np.log10(dsb[lo]))}", flush=True)

    print("block: trim DAC, every code and mid code with HALF", flush=True)
    dac = dac_sweep(setting, rest)

    print("block: comparator input pair", flush=True)
    comparator = comparator_pair(setting)
    pair_sigma = receiver.comparator_sigma_v(comparator["w_um"], comparator["l_um"], comparator["avt_mv_um"])
    print(f"  W {comparator['w_um']:g} um, L {comparator['l_um']:g} um, {comparator['parameter']} "
          f"{comparator['device_avt_mv_um']:g} mV um in {comparator['library']}, pair "
          f"{comparator['avt_mv_um']:.3g} mV um, {pair_sigma * 1e3:.3f} mV sigma from its area alone",
          flush=True)

    print(f"block: comparator trip-point search over mismatch seeds {', '.join(map(str, COMPARATOR_SEEDS))}",
          flush=True)
    offsets = comparator_search(setting)

    conv_db = {}
    conv_gain = {}
    for lo in LO_HZ:
        print(f"transistor conversion in the macro, LO {ghz(lo)}", flush=True)
        conv_db[lo], conv_gain[lo] = conversion(setting, lo)

    # save the parameters and build the model from the file
    mixer_factor = max(float(np.max(dsb[lo])) for lo in LO_HZ)
    path = setting.path("model_params.json")
    model_params.save(path, parameter_set(setting.corner, lna, mixers, mixer_factor, dac, comparator))
    params = model_params.load(path)
    print(f"model: parameters saved to {path}", flush=True)

    # compare the model with the transistors tone by tone
    differences = []
    model_db = []
    for lo in LO_HZ:
        model = receiver.conversion_gain(IF_HZ, lo, params)
        gain_db = receiver.gain_db(model)
        phase = np.degrees(np.angle(model / conv_gain[lo]))
        for index, f_if in enumerate(IF_HZ):
            print(f"LO {ghz(lo)}, IF {f_if / 1e6:.0f} MHz: model {gain_db[index]:.2f} dB, "
                  f"transistors {conv_db[lo][index]:.2f} dB, phase of model against transistors "
                  f"{phase[index]:+.1f} deg")
        flat = np.zeros(len(IF_HZ))
        print(f"group delay ps, LO {ghz(lo)}: model "
              f"{values(tones.group_delays(model, IF_HZ, flat), 1e12, 1)}, transistors "
              f"{values(tones.group_delays(conv_gain[lo], IF_HZ, flat), 1e12, 1)}")
        differences.extend(np.abs(gain_db - conv_db[lo]))
        model_db.extend(gain_db)

    noise_db = max(float(np.max(receiver.chain_noise_figure_db(IF_HZ, lo, params))) for lo in LO_HZ)
    lsb = receiver.dac_lsb(params)
    sigma = float(np.std(offsets, ddof=1))
    sensor = debye.case(LO_HZ, LIQUID["eps_static"], LIQUID["eps_inf"], LIQUID["tau"],
                        as_simulated(params, conv_gain), calibration_params=params)
    sensor_db, sensor_deg = debye.errors(sensor["recovered"], sensor["true"])
    write_plot_tables(setting, params, conv_db, sensor)
    total = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"model figures at corner {setting.corner}, after {total:.0f} CPU s of ngspice")

    # print the figures
    figure("model against the transistor conversion: largest gain difference over the ten tones",
           "cg_error_db", max(differences))
    figure("model, from the block runs: least conversion gain over the ten tones",
           "model_cg_min_db", min(model_db))
    figure("model, from the block runs: worst SSB noise figure of LNA and mixer over the tones, "
           "an estimate", "chain_nf_db", noise_db)
    figure("model bench DAC sweep: mean step of the differential output", "dac_lsb_mv", lsb * 1e3)
    figure("model bench DAC sweep: half the full swing of the differential output", "dac_span_mv",
           receiver.dac_span(params) * 1e3)
    figure("model bench DAC sweep: largest DNL", "dac_dnl_lsb", receiver.dac_dnl_lsb(params))
    figure(f"model bench, comparator alone: sigma of the trip-point search's offsets over "
           f"{len(offsets)} fixed mismatch seeds, an estimate from that few", "cmp_sigma_mv", sigma * 1e3)
    limit = receiver.residual_bound(params, 3.0 * sigma)
    figure("model: largest residual that the search leaves, the comparator 3 sigma off, an estimate",
           "residual_bound_mv", limit * 1e3)
    reach = min(receiver.trim_range(params, offset, limit + 1e-9) for offset in (3.0 * sigma, -3.0 * sigma))
    figure("model: largest offset before trim, either sign, that the search brings within that bound, "
           "with the comparator 3 sigma off either way", "trim_range_mv", reach * 1e3)
    figure("model: Debye response corrected by the model's gain instead of an air run, "
           "largest magnitude error against the transistor conversion", "debye_mag_error_db", sensor_db)
    figure("model: the same Debye response, largest phase error", "debye_phase_error_deg", sensor_deg)
    return 0


def main():
    try:
        return run()
    except (BenchError, model_params.ParameterError, receiver.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
