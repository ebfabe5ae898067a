# Model bench block runs

import math
import os
import re

import numpy as np

from benches import comparator_offset, spice, tones
from model.decks import (BenchError, CODE_NODES, COMPARATOR_REST_DECK, CONV_DECK, CONV_EMF, DAC_DECK,
                         DAC_POINT, Deck, HELD_NODES, IF_HZ, LNA_DECK, LNA_POINTS, LNA_START, LNA_STOP,
                         MID_CODE, MIXER_EMF, MIXER_NOISE_DECK, MIXER_SOURCE_OHM, MIXER_STATE,
                         MIXER_TRAN_DECK, NEWMAN_DEG, REST_DECK, WINDOW, fixture, ghz, lo_name,
                         tone_sources, transient_span)

BOLTZMANN = 1.380649e-23
T0 = 290.0
DECK_SECONDS = 900

# fixed mismatch seeds of the comparator's trip-point search, the first samples of its own rows
COMPARATOR_SEEDS = (1, 2, 3, 4, 5)

# 16 states moved the DSB factor by 0.4 dB against 64, and 32 came within 0.01 dB
LO_STATES = 32


def run_deck(setting, name, text):
    """Run one deck in the bench's folder and return its log, with its progress and CPU time."""
    print(f"  {name}: started", flush=True)
    try:
        result = spice.run(setting.folder, name, text, DECK_SECONDS)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    if "Transient op started" in result.log:
        print(f"  {name}: note: an operating point needed ngspice's transient fallback", flush=True)
    print(f"  {name}: done in {result.seconds:.1f} CPU s", flush=True)
    return result.log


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
    text = setting.fill(REST_DECK, **fixture())
    rest = node_voltages("rest", run_deck(setting, "rest", text))
    for node in ("ifp", "ifn", "outp", "outn", "vrf", "vloi"):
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
    text = setting.fill(MIXER_TRAN_DECK, **fixture(rest), f_lo=f"{lo:g}",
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
    text = setting.fill(MIXER_NOISE_DECK, **fixture(rest, HELD_NODES), states=states)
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
    text = setting.fill(DAC_DECK, **fixture(rest, CODE_NODES), points="".join(points))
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
