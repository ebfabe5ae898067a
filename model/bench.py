#!/usr/bin/env python3
"""Receiver model bench."""

import copy
import resource
import sys

import numpy as np

from benches import tones
from model import debye, params as model_params, receiver
from model.decks import IF_HZ, LO_HZ, BenchError, Setting, ghz
from model.runs import (COMPARATOR_SEEDS, LO_STATES, comparator_search, conversion, dac_sweep, finite,
                        lna_block, mixer_noise, mixer_transient, rest_point)

LIQUID = debye.WATER_25C


def parameter_set(corner, lna, mixers, mixer_factor, dac, offsets):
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
        "comparator": {"sigma_mv": float(np.std(offsets, ddof=1)) * 1e3, "seeds": len(offsets)},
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
    model_params.save(path, parameter_set(setting.corner, lna, mixers, mixer_factor, dac, offsets))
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
    sigma = params["comparator"]["sigma_mv"] * 1e-3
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
