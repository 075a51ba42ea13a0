# ---------------------------------------------------------------------------
# model.py    access, read-failure and soft-error model
# ---------------------------------------------------------------------------
"""Equations of the brusram model. Parameters come from block runs
(brusram.blocks) and from the Qc searches of the cell (brusram.qc)."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.stats import norm

# Split that a code must reach for the trim search, V
SPLIT_THRESHOLD = 0.120

# Sense-offset sigma of the read-failure tail, V. This is the specification's
# bound, which the offset row holds at every corner, so the tail is an upper
# bound. The offset's mean is measured at each corner and never assumed.
OFFSET_SIGMA = 0.015

# Charge-collection slope Qs of the soft-error rate, C. The AS8-SRAM paper
# (Alouani et al., section 4, equation 1) gives SER = K phi A exp(-Qc / Qs)
# but no Qs for this process, so the value is a stated assumption of the
# order of the 6T cell's own Qc (5 fC at tt, 1.2 V).
CHARGE_SLOPE = 5e-15


class ModelError(ValueError):
    """Parameters that the model cannot use."""


# ---------------------------------------------------------------------------
# Access time
# ---------------------------------------------------------------------------


@dataclass
class AccessParameters:
    """Block-run figures of one supply and temperature, times in seconds.

    t_sae is counted from the 50% point of the far-end wordline to sae, so the
    clock-to-wordline delay t_wl is counted once.
    """
    codes: np.ndarray
    t_wl: np.ndarray
    t_sae: np.ndarray
    t_sense: np.ndarray
    t_out: np.ndarray
    split: np.ndarray        # latch inputs at sae, V

    def __post_init__(self):
        for name in ("codes", "t_wl", "t_sae", "t_sense", "t_out", "split"):
            value = np.asarray(getattr(self, name), dtype=float)
            if value.ndim != 1 or not np.all(np.isfinite(value)):
                raise ModelError(f"{name} is not a finite list")
            setattr(self, name, value)
        if len({len(self.codes), len(self.t_wl), len(self.t_sae), len(self.t_sense),
                len(self.t_out), len(self.split)}) != 1:
            raise ModelError("block-run lists differ in length")
        if len(self.codes) < 3:
            raise ModelError(f"{len(self.codes)} codes are too few to fit")
        if np.any(self.t_sae <= 0) or np.any(self.t_wl <= 0):
            raise ModelError("sae before the wordline, or the wordline before the clock")
        if np.any(self.split <= 0):
            raise ModelError("a split at or below zero gives no sense time")


@dataclass
class AccessModel:
    """t_access(c) = t_wl + t_sae(c) + t_sense(split(c)) + t_out."""
    t_wl: float
    sae_line: tuple          # t_sae = intercept + slope * c
    split_curve: tuple       # split = polynomial in c, highest power first
    sense_law: tuple         # t_sense = t_0 + tau * ln(1 V / split)
    t_out: float

    def t_sae(self, code):
        intercept, slope = self.sae_line
        return intercept + slope * np.asarray(code, dtype=float)

    def split(self, code):
        return np.polyval(self.split_curve, np.asarray(code, dtype=float))

    def t_sense(self, code):
        t_0, tau = self.sense_law
        return t_0 + tau * np.log(1.0 / self.split(code))

    def t_access(self, code):
        return self.t_wl + self.t_sae(code) + self.t_sense(code) + self.t_out


def fit_access(parameters):
    """Fit the access model to one block run.

    Each code adds one trim unit of replica-bitline load, so t_sae is a line
    in the code. The split is a quadratic in the code, because the isolation
    filter and the closing wordline take a growing share as sae moves out.
    The latch resolves a split v in t_0 + tau ln(1 V / v), the regeneration
    law of a cross-coupled pair.
    """
    p = parameters
    slope, intercept = np.polyfit(p.codes, p.t_sae, 1)
    split_curve = np.polyfit(p.codes, p.split, 2)
    tau, t_0 = np.polyfit(np.log(1.0 / p.split), p.t_sense, 1)
    if slope <= 0:
        raise ModelError("the replica delay does not grow with the code")
    if tau <= 0:
        raise ModelError("the sense time does not fall as the split grows")
    return AccessModel(float(np.mean(p.t_wl)), (float(intercept), float(slope)), tuple(split_curve),
                       (float(t_0), float(tau)), float(np.mean(p.t_out)))


def relative_error(model, measured):
    """Largest |model - measured| / measured over matching lists."""
    model, measured = np.asarray(model, dtype=float), np.asarray(measured, dtype=float)
    if model.shape != measured.shape or model.size == 0:
        raise ModelError(f"{model.size} model values for {measured.size} measured")
    if np.any(measured <= 0):
        raise ModelError("a measured value at or below zero")
    return float(np.max(np.abs(model - measured) / measured))


# ---------------------------------------------------------------------------
# Read failure
# ---------------------------------------------------------------------------


def read_fail_log10(split, sigma=OFFSET_SIGMA):
    """log10 of the normal tail of sigma beyond split, one side."""
    if sigma <= 0:
        raise ModelError("offset sigma must be positive")
    return float(norm.logsf(np.asarray(split, dtype=float) / sigma) / math.log(10))


def fit_split(codes, splits):
    """Quadratic in the code, as the latch split of fit_access; highest power first."""
    codes, splits = np.asarray(codes, dtype=float), np.asarray(splits, dtype=float)
    if codes.ndim != 1 or codes.shape != splits.shape or len(codes) < 3:
        raise ModelError(f"{codes.size} codes and {splits.size} splits do not make a fit")
    if not np.all(np.isfinite(splits)):
        raise ModelError("a split is not finite")
    return tuple(np.polyfit(codes, splits, 2))


def bit_fail_log10(bitline_splits, offset_mean, sigma=OFFSET_SIGMA):
    """log10 of the read-failure probability of one bit, the worse stored value.

    bitline_splits maps the stored value (0 or 1) to the split between the
    bitlines at sae, positive towards that value. The offset is bl - blb at
    the latch's balance, as the offset bench measures it, so a positive mean
    works against a stored 1 and a negative one against a stored 0.
    """
    if set(bitline_splits) != {0, 1}:
        raise ModelError(f"bitline splits of stored values {sorted(bitline_splits)}, expected 0 and 1")
    if not math.isfinite(offset_mean):
        raise ModelError("the offset mean is not finite")
    margins = {1: bitline_splits[1] - offset_mean, 0: bitline_splits[0] + offset_mean}
    if not all(math.isfinite(value) for value in margins.values()):
        raise ModelError("a bitline split is not finite")
    return max(read_fail_log10(margin, sigma) for margin in margins.values())


# ---------------------------------------------------------------------------
# Soft-error rate
# ---------------------------------------------------------------------------


def ser_relative(areas, reference_areas, qc, reference_qc, slope=CHARGE_SLOPE):
    """Soft-error rate of the cell over its 6T reference.

    areas and qc map (node, state) to the collecting drain area and Qc of the
    cell, reference_areas and reference_qc the same for the 6T reference:

        SER / SER_6T = sum over (node, state) of
                       A(node, state) / A_6T * exp(-(Qc(node, state) - Qc_6T(node, state)) / Qs)

    where A_6T is the sum of the reference's areas over the same keys.
    """
    keys = set(reference_areas)
    if not keys or set(areas) != keys or set(qc) != keys or set(reference_qc) != keys:
        raise ModelError("areas and critical charges must cover the same nodes and states")
    if slope <= 0:
        raise ModelError("Qs must be positive")
    total = sum(reference_areas.values())
    if total <= 0 or any(value < 0 for value in list(areas.values()) + list(reference_areas.values())):
        raise ModelError("drain areas must be positive")
    if any(not value > 0 for value in list(qc.values()) + list(reference_qc.values())):
        raise ModelError("critical charges must be positive")
    return float(sum(areas[key] / total * math.exp(-(qc[key] - reference_qc[key]) / slope) for key in keys))


# ---------------------------------------------------------------------------
# Split table
# ---------------------------------------------------------------------------


def table_entries(predictions):
    """Lowest predicted split of every code over a list of per-code arrays."""
    stack = np.array([np.asarray(p, dtype=float) for p in predictions])
    if stack.ndim != 2 or stack.shape[0] == 0:
        raise ModelError("no predictions to take a table from")
    return stack.min(axis=0)


def search_code(entries, threshold=SPLIT_THRESHOLD):
    """The code that the search gives on a die that reads every code correctly:
    the first code whose entry reaches the threshold, plus one, at most the
    last code. None when no entry reaches it."""
    for code, entry in enumerate(entries):
        if entry >= threshold:
            return min(code + 1, len(entries) - 1)
    return None
