"""Correction stage"""
import numpy as np

from model import crossing
from model.params import FIT_FREQUENCY
from model.triangle import Triangle

CLK_IN_LEG, INVERSE_LEG, DIRECT, OUT = "clk_in", "inverse", "direct", "out"


def target(byp, trip2, tripen, d1, d2, d3, stop, done):
    """Mux input the correction stage steers to

    done is high once the falling hold has frozen and ACTIVE has closed. A detector still silent then
    is a missed crossing, and D3 picks the inverse leg for it.
    """
    if byp:
        return DIRECT
    tripped = trip2 and tripen
    missed = done and not (d1 and d2)
    if d1 and not (tripped or stop or missed):
        return OUT
    if missed and d3 and not tripped:
        return INVERSE_LEG
    return CLK_IN_LEG


def mirror_high(fit, tri, clkin_rise):
    """High time of the CLK_IN leg as the model's crossing makes it"""
    mirror = crossing.acquisition(fit, tri, clkin_rise, clkin_rise + tri.duty * tri.period)
    return (mirror["clkout_fall"] - mirror["clkout_rise"]) % tri.period


def replica_edges(fit, tri, clkin_rise):
    """Rising and falling edge at CLKOUT of the CLK_IN leg, without the offset steps

    The legs are the loop's own crossing with the CLK_IN edges in place of the FB edges, so the
    rising edge lands replica_latency after CLK_IN's and the falling one where a crossing mirrors
    CLK_IN's falling edge. Its high time is therefore near one less the input duty. Where the fit
    measured the falling edge (replica_latency_fall, from CLK_IN's falling edge at 2.0 GHz and 50 %
    duty), the high time is the measured one there and moves from it as the model's crossing does.
    """
    clkin_rise = np.asarray(clkin_rise, dtype=float)
    high = mirror_high(fit, tri, clkin_rise)
    if "replica_latency_fall" in fit.notes:
        # Any band gives the same crossing times at code zero, as the shape scales with the swing
        reference = Triangle(fit, int(np.argmax(fit.band_swing)), FIT_FREQUENCY, 0.5, tri.origin)
        measured = reference.period / 2 + crossing.note(fit, "replica_latency_fall", 0.0) - fit.replica_latency
        high = (high + measured - mirror_high(fit, reference, reference.origin)) % tri.period
    rise = clkin_rise + fit.replica_latency
    return rise, rise + high


def direct_edges(fit, tri, clkin_rise):
    """Rising and falling edge at CLKOUT of the direct leg (BYP), without the offset steps"""
    rise = np.asarray(clkin_rise, dtype=float) + fit.direct_latency
    return rise, rise + direct_high(fit, tri.duty * tri.period)


def direct_high(fit, clkin_high):
    """High time of the direct leg, with its falling edge's own latency where the fit has it"""
    return clkin_high + crossing.note(fit, "direct_latency_fall", fit.direct_latency) - fit.direct_latency


def handover(first_rise, first_fall, leg_rise, leg_high, period):
    """First OUT rising edge that the mux passes, and the CLKOUT low pulse before it

    All times are at CLKOUT. first_rise is the OUT edge that comes with D1, first_fall the first OUT
    falling edge after the falling hold froze, leg_rise any rising edge of the CLK_IN leg and leg_high
    its high time. The leg's enable drops at D1 where the leg is low, otherwise at its falling edge;
    the OUT enable is a latch open while OUT is low, so the first OUT pulse is never passed and a
    leg pulse that has not begun at D1 is suppressed.
    """
    first_rise, first_fall = np.asarray(first_rise, dtype=float), np.asarray(first_fall, dtype=float)
    since_leg = (first_rise - np.asarray(leg_rise)) % period
    leg_is_high = since_leg < leg_high
    last_leg_fall = first_rise - since_leg + leg_high
    drop = np.where(leg_is_high, last_leg_fall, first_rise)

    # Wait for OUT low after the drop, then take its next rising edge
    last_rise = first_rise + np.floor((drop - first_rise) / period + 1e-9) * period
    last_fall = first_fall + np.floor((drop - first_fall) / period + 1e-9) * period
    next_fall = last_fall + period
    out_low = np.where((last_fall >= last_rise) & (last_fall >= first_rise), drop,
                       np.where(first_fall > drop, first_fall, next_fall))
    passed = first_rise + np.ceil((out_low - first_rise) / period + 1e-9) * period
    low_pulse = (passed - last_leg_fall) / period
    return passed, last_leg_fall, low_pulse
