# Model bench decks

import math
import os
import string

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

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
# LO state, so the decks that move them leave them free. A name ending in a dot frees a block.
REST_NODES = ("ibias", "ibmixi", "ibmixq", "iblna", "ibbuf", "ibdac", "vcas", "vrf", "vloi", "vloq",
              "ifp", "ifn", "outp", "outn")
HELD_NODES = ("xmixi.lobp", "xmixi.lobn")
CODE_NODES = ("xdac.",)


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


# Decks
# The fixtures are the include files under benches/, with the macro's net names.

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

* LNA as the macro holds it, with the IF path's bias outputs into their usual loads
.include @root/benches/lna_fixture.inc
rbuf ibbuf 0 1k
rdac ibdac 0 1k

* 50 ohm source held at 290 K
* The noise factor is defined for a 290 K source, so the resistor is not heated to the corner.
vsource source 0 dc 0 ac 1
rsource source rfin 50 temp=16.85

* the same LNA unloaded, for the Thevenin source that the mixers see
vibsup2 ibsup2 0 5
iibias2 ibsup2 ibias2 100u
ribias2 ibsup2 ibias2 1meg
xbias2 ibias2 vdda 0 vcas2 vrf2 vloi2 vloq2 iblna2 ibmixi2 ibmixq2 ibbuf2 ibdac2 bias
rmixi2 ibmixi2 0 1k
rmixq2 ibmixq2 0 1k
rbuf2 ibbuf2 0 1k
rdac2 ibdac2 0 1k
vsource2 source2 0 dc 0 ac 1
rsource2 source2 rfin2 50
crfwire2 rfin2 0 30f
cwrf2 rfin2 0 10f
xlna2 rfin2 lnaout2 vcas2 iblna2 vdda 0 lna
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
* I mixer, trim DAC at mid code with HALF and buffer, as the macro holds them
.include @root/benches/mixer_fixture.inc
.include @root/benches/trim_mid.inc
rlna iblna 0 1k
rmixq ibmixq 0 1k
@comparator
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
* LO pins at rest, RF input on 20 ohm
.include @root/benches/lo_static.inc
rrf lnaout 0 20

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
.param f_lo=@f_lo lo_amp=0.6
.include @root/benches/lo_running.inc

* five tones at LO + 100 to 900 MHz, Newman phases
* 20 ohm stands for the output of the LNA's emitter follower, which drives the mixer.
@tone_sources
rrf rf_src lnaout 20

.control
""" + WRITE + """\
save v(lnaout) v(ifp) v(ifn) v(outp) v(outn) v(xmixi.lobp) v(xmixi.lobn)
tran 2p @stop @start @step
wrdata @folder/mixer_@lo.txt v(lnaout) v(ifp) v(ifn) v(outp) v(outn) v(xmixi.lobp) v(xmixi.lobn)
.endc
.end
"""

MIXER_NOISE_DECK = """\
* Mixer noise at held LO states, trim at mid code with HALF
""" + HEAD + MIXER_FIXTURE + """
* KLU breaks .noise
.option sparse

.include @root/benches/lo_static.inc

* RF from 20 ohm held at 290 K
vsource rf_src 0 dc 0 ac 1
rrf rf_src lnaout 20 temp=16.85

* quad bases held apart by the LO state
* The LO pins are coupled through capacitors, so a dc level on them would not reach the quad.
* The 1 kH inductor forces the operating point and is open at every analysis frequency.
vhold hold xmixi.lobn dc 0
lhold xmixi.lobp hold 1k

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
noise v(ifp,ifn) vsource lin 5 @start @stop
setplot previous
wrdata @folder/mixnoise_@{lo}_noise@index.txt onoise_spectrum
"""

DAC_DECK = """\
* Trim DAC sweep, LO held at rest
""" + HEAD + MIXER_FIXTURE + """
.include @root/benches/lo_static.inc
rrf lnaout 0 20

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
.param f_lo=@f_lo lo_amp=0.6
.include @root/benches/rx_static.inc
.include @root/benches/lo_running.inc

* five tones at LO + 100 to 900 MHz, -40 dBm incident each, Newman phases
@tone_sources
rrfsrc rf_src rfin 50

.control
save v(outp) v(outn)
tran 2p @stop @start @step
wrdata @folder/conv_@lo.txt v(outp,outn)
.endc
.end
"""


def tone_sources(lo, emf):
    """Five sine sources in series, from ground to node rf_src."""
    lines = []
    for index, (f_if, phase) in enumerate(zip(IF_HZ, NEWMAN_DEG)):
        low = "0" if index == 0 else f"rf{index}"
        high = "rf_src" if index == len(IF_HZ) - 1 else f"rf{index + 1}"
        lines.append(f"vt{index + 1} {high} {low} sin(0 {emf:g} {lo + f_if:.6g} 0 0 {phase:g})")
    return "\n".join(lines)


def held(node, free):
    """Whether the rest point sets this node, given the names and block prefixes left free."""
    return not any(node == name or (name.endswith(".") and node.startswith(name)) for name in free)


def fixture(rest=None, free=()):
    """The comparator lines of the mixer fixture, once the rest point is known."""
    if rest is None:
        return {"comparator": "\n"}
    nodes = [f"v({node})={value:.9g}" for node, value in rest.items()
             if (node in REST_NODES or "." in node) and held(node, free)]
    lines = ["+ " + " ".join(nodes[start:start + 6]) for start in range(0, len(nodes), 6)]
    return {"comparator": Deck(COMPARATOR).substitute(nodeset="\n".join(lines))}


def transient_span(lo, divisor):
    """Stop, start of the saved record and step limit of a short transient."""
    step = 1.0 / (divisor * (lo + 1e9))
    return {"stop": f"{SETTLE + WINDOW:g}", "start": f"{SETTLE - MARGIN:g}", "step": f"{step:.6g}"}


def lo_name(lo):
    return f"lo{lo / 1e6:.0f}"


def ghz(frequency):
    return f"{frequency / 1e9:g} GHz"
