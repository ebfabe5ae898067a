#!/usr/bin/env python3
"""Collector-emitter voltage of every npn in the macro."""

import re

# every npn of the macro as a collector-emitter expression on the macro's nets
# The list is the one benches/chain.sp holds in its control block, and a test keeps the two alike.
DEVICES = (
    ("lna_q1", "v(xrx.xlna.xamp.emit2)"),
    ("lna_q2", "v(xrx.xlna.xamp.coll) - v(xrx.xlna.xamp.emit2)"),
    ("lna_q3", "v(xrx.vdda_sw) - v(xrx.lnaout)"),
    ("lna_replica", "v(xrx.xlna.xamp.rep)"),
    ("bias_rf_follower", "v(xrx.vdda_sw) - v(xrx.vrf)"),
    ("bias_lo_i_diode", "v(xrx.vloi) - v(xrx.xbias.rcoli)"),
    ("bias_lo_i_rf", "v(xrx.xbias.rcoli) - v(xrx.xbias.remi)"),
    ("bias_lo_q_diode", "v(xrx.vloq) - v(xrx.xbias.rcolq)"),
    ("bias_lo_q_rf", "v(xrx.xbias.rcolq) - v(xrx.xbias.remq)"),
    ("buffer_p", "v(xrx.xbuf.col) - v(outp)"),
    ("buffer_n", "v(xrx.xbuf.col) - v(outn)"),
    ("mixer_i_rf_p", "v(xrx.xmixi.comp) - v(xrx.xmixi.emp)"),
    ("mixer_i_rf_n", "v(xrx.xmixi.comn) - v(xrx.xmixi.emn)"),
    ("mixer_i_quad_1", "v(xrx.ifp) - v(xrx.xmixi.comp)"),
    ("mixer_i_quad_2", "v(xrx.ifn) - v(xrx.xmixi.comp)"),
    ("mixer_i_quad_3", "v(xrx.ifn) - v(xrx.xmixi.comn)"),
    ("mixer_i_quad_4", "v(xrx.ifp) - v(xrx.xmixi.comn)"),
    ("mixer_q_rf_p", "v(xrx.xmixq.comp) - v(xrx.xmixq.emp)"),
    ("mixer_q_rf_n", "v(xrx.xmixq.comn) - v(xrx.xmixq.emn)"),
    ("mixer_q_quad_1", "v(xrx.ifqp) - v(xrx.xmixq.comp)"),
    ("mixer_q_quad_2", "v(xrx.ifqn) - v(xrx.xmixq.comp)"),
    ("mixer_q_quad_3", "v(xrx.ifqn) - v(xrx.xmixq.comn)"),
    ("mixer_q_quad_4", "v(xrx.ifqp) - v(xrx.xmixq.comn)"),
)

NODE = re.compile(r"v\([^)]+\)")
PEAK = re.compile(r"^npn (\w+): (\S+) V at (\S+) ns$", re.MULTILINE)


class StressError(Exception):
    pass


def nodes():
    """Every net that the expressions read, once each, in order."""
    found = []
    for _, expression in DEVICES:
        for node in NODE.findall(expression):
            if node not in found:
                found.append(node)
    return found


def control_lines(until=None):
    """ngspice control lines that print each device's peak and its time, after a transient.

    With until, the peaks are taken from the start up to that time in s. Every device has measures
    of its own name, because a failed measure keeps its old value and a shared name would print
    the device before it.
    """
    window = f" from=0 to={until:.6e}" if until is not None else ""
    lines = []
    for name, expression in DEVICES:
        lines.append(f"let {name} = {expression}")
        lines.append(f"meas tran {name}_peak max {name}{window}")
        lines.append(f"meas tran {name}_at max_at {name}{window}")
        lines.append(f"let {name}_ns = {name}_at*1e9")
        lines.append(f"echo npn {name}: $&{name}_peak V at $&{name}_ns ns")
    return "\n".join(lines)


def peaks(log):
    """Peak collector-emitter voltage and its time in s of every device, from a log."""
    found = {}
    for name, volts, ns in PEAK.findall(log):
        try:
            found[name] = (float(volts), float(ns) * 1e-9)
        except ValueError:
            raise StressError(f"npn {name}: {volts} V at {ns} ns is not a number") from None
    missing = [name for name, _ in DEVICES if name not in found]
    if missing:
        raise StressError(f"no peak of {', '.join(missing)} in the log")
    return found


def highest(found):
    """The device with the highest peak, as (name, volts, seconds)."""
    if not found:
        raise StressError("no device")
    name = max(found, key=lambda device: found[device][0])
    return name, found[name][0], found[name][1]
