"""Model parameter files."""

import json
import math

import numpy as np

DAC_CODES = 64
SECTIONS = ("lna", "mixer", "buffer", "noise", "dac", "comparator")


class ParameterError(ValueError):
    pass


class _Checker:
    """Validates one parsed parameter file, naming the file and key of the first fault."""

    def __init__(self, source):
        self.source = source

    def fail(self, key, problem):
        raise ParameterError(f"{self.source}: {key}: {problem}")

    def entry(self, data, key):
        name = key.rpartition(".")[2]
        if name not in data:
            self.fail(key, "missing")
        return data[name]

    def section(self, data, key):
        value = self.entry(data, key)
        if not isinstance(value, dict):
            self.fail(key, "expected an object")
        return value

    def scalar(self, value, key):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(key, f"not a number: {value!r}")
        if not math.isfinite(value):
            self.fail(key, f"not finite: {value!r}")
        return float(value)

    def number(self, data, key):
        return self.scalar(self.entry(data, key), key)

    def array(self, data, key):
        values = self.entry(data, key)
        if not isinstance(values, list) or not values:
            self.fail(key, "expected a non-empty list of numbers")
        return np.array([self.scalar(value, f"{key}[{index}]") for index, value in enumerate(values)])

    def frequencies(self, data, key):
        values = self.array(data, key)
        if len(values) < 2:
            self.fail(key, "a table needs at least two frequencies")
        if values[0] <= 0:
            self.fail(f"{key}[0]", f"frequency {values[0]:g} Hz is not positive")
        rising = np.diff(values) > 0
        if not np.all(rising):
            self.fail(f"{key}[{int(np.argmin(rising)) + 1}]", "frequencies do not strictly increase")
        return values

    def same_length(self, key, table):
        lengths = {name: len(values) for name, values in table.items()}
        if len(set(lengths.values())) > 1:
            listed = ", ".join(f"{name} {length}" for name, length in lengths.items())
            self.fail(key, f"arrays of unequal length ({listed})")

    def at_least(self, values, floor, key, what):
        values = np.atleast_1d(values)
        if np.any(values < floor):
            index = int(np.argmax(values < floor))
            self.fail(f"{key}[{index}]" if len(values) > 1 else key,
                      f"{what} {values[index]:g} is below {floor:g}")

    def gain_table(self, data, key, frequency_name):
        table = {
            frequency_name: self.frequencies(data, f"{key}.{frequency_name}"),
            "gain_re": self.array(data, f"{key}.gain_re"),
            "gain_im": self.array(data, f"{key}.gain_im"),
        }
        self.same_length(key, table)
        zero = np.hypot(table["gain_re"], table["gain_im"]) == 0
        if np.any(zero):
            self.fail(f"{key}.gain_re[{int(np.argmax(zero))}]", "a gain of zero has no dB or phase")
        return table

    def lna(self, data):
        return self.gain_table(self.section(data, "lna"), "lna", "freq_hz")

    def buffer(self, data):
        return self.gain_table(self.section(data, "buffer"), "buffer", "freq_hz")

    def mixer(self, data):
        entries = self.entry(data, "mixer")
        if not isinstance(entries, list) or not entries:
            self.fail("mixer", "expected a non-empty list of tables, one an LO")
        tables = []
        for index, entry in enumerate(entries):
            key = f"mixer[{index}]"
            if not isinstance(entry, dict):
                self.fail(key, "expected an object")
            lo = self.number(entry, f"{key}.lo_hz")
            if lo <= 0:
                self.fail(f"{key}.lo_hz", f"LO frequency {lo:g} Hz is not positive")
            if any(abs(lo - table["lo_hz"]) <= 1e-9 * lo for table in tables):
                self.fail(f"{key}.lo_hz", f"a second table for the LO at {lo:g} Hz")
            tables.append({"lo_hz": lo, **self.gain_table(entry, key, "if_hz")})
        return tables

    def noise(self, data):
        section = self.section(data, "noise")
        noise = {
            "freq_hz": self.frequencies(section, "noise.freq_hz"),
            "lna_factor": self.array(section, "noise.lna_factor"),
            "lna_gain": self.array(section, "noise.lna_gain"),
        }
        self.same_length("noise", noise)
        self.at_least(noise["lna_factor"], 1.0, "noise.lna_factor", "noise factor")
        if np.any(noise["lna_gain"] <= 0):
            index = int(np.argmax(noise["lna_gain"] <= 0))
            self.fail(f"noise.lna_gain[{index}]", "available gain is not positive")
        noise["mixer_dsb_factor"] = self.number(section, "noise.mixer_dsb_factor")
        self.at_least(noise["mixer_dsb_factor"], 1.0, "noise.mixer_dsb_factor", "noise factor")
        return noise

    def dac(self, data):
        section = self.section(data, "dac")
        dac = {
            "code": self.array(section, "dac.code"),
            "out_v": self.array(section, "dac.out_v"),
        }
        self.same_length("dac", dac)
        if len(dac["code"]) != DAC_CODES or np.any(dac["code"] != np.arange(DAC_CODES)):
            self.fail("dac.code", f"expected every code from 0 to {DAC_CODES - 1} in order")
        dac["code"] = dac["code"].astype(int)
        dac["half_v"] = self.number(section, "dac.half_v")
        return dac

    def comparator(self, data):
        section = self.section(data, "comparator")
        comparator = {"sigma_mv": self.number(section, "comparator.sigma_mv"),
                      "seeds": self.number(section, "comparator.seeds")}
        if comparator["sigma_mv"] <= 0:
            self.fail("comparator.sigma_mv", f"{comparator['sigma_mv']:g} is not positive")
        if comparator["seeds"] < 2 or comparator["seeds"] != int(comparator["seeds"]):
            self.fail("comparator.seeds", f"{comparator['seeds']:g} is not a count of two or more")
        comparator["seeds"] = int(comparator["seeds"])
        return comparator

    def check(self, data):
        if not isinstance(data, dict):
            self.fail("(top level)", "expected an object")
        corner = self.entry(data, "corner")
        if not isinstance(corner, str) or not corner:
            self.fail("corner", f"expected a corner name, got {corner!r}")
        params = {"corner": corner}
        for name in SECTIONS:
            params[name] = getattr(self, name)(data)
        return params


def check(data, source="parameters"):
    """Validated copy of parsed parameters, with numpy arrays."""
    return _Checker(source).check(data)


def load(path):
    """Read and check a JSON parameter file."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ParameterError(f"{path}: cannot read ({error.strerror})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON (line {error.lineno}: {error.msg})") from None
    return check(data, path)


def _plain(value):
    if isinstance(value, dict):
        return {key: _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_plain(item) for item in value]
    if isinstance(value, np.ndarray):
        return [_plain(item) for item in value.tolist()]
    if isinstance(value, np.generic):
        return value.item()
    return value


def save(path, params):
    """Check parameters and write them as a JSON parameter file."""
    plain = _plain(params)
    checked = _plain(check(plain, path))
    with open(path, "w") as handle:
        json.dump(checked, handle, indent=1, allow_nan=False)
        handle.write("\n")
