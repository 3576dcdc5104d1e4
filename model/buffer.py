# ==============================================================================
# buffer.py   Calibration model of the buffer
# ==============================================================================

# Offsets are in mV at the output of the closed follower with vin at the
# 0.8 V common mode, positive when out is above vin.

from dataclasses import dataclass

import numpy as np

BITS = 6
LIMIT_MV = 1.0


@dataclass
class Blocks:
    """Block parameters at one corner, each from a block run."""

    steps_mv: np.ndarray        # bit steps from code 000000 (trim_step)
    half_mv: float              # th from trimp to trimn (trim_step)
    zero_mv: float              # code 000000 with th high (trim_step)
    loop_gain: float            # follower loop gain A at DC (trim_step)
    gain: float                 # G = gm1 T / Cc (integrate)
    decision_zero_mv: float     # closed-loop offset where comp turns (integrate)
    offset_sigma_mv: float      # raw offset over draws (trim_step)
    step_spread: np.ndarray     # relative spread of each bit step (trim_step)
    trip_mv: float              # latch trip point, nominal (latch_block)
    trip_sigma_mv: float        # latch trip point over draws (latch_block)
    kickback_mv: float          # latch kickback onto out (latch_block)
    noise_mv: float             # input noise over one integration (noise)


@dataclass
class Parts:
    """Drawn parts, one row each."""

    zero_mv: np.ndarray
    steps_mv: np.ndarray
    half_mv: np.ndarray
    trip_mv: np.ndarray
    noise_mv: np.ndarray


def bits(code):
    """Bit k of each code as column k."""
    return (np.asarray(code)[..., None] >> np.arange(BITS)) & 1


def step_mv(blocks):
    return float(np.sum(blocks.steps_mv)) / (2 ** BITS - 1)


# ---- offsets by code ------------------------------------------------------------
# While done is low th sinks from trimp, which lowers out by h.

def search_offset(parts, code):
    return parts.zero_mv - parts.half_mv + np.sum(bits(code) * parts.steps_mv, axis=-1)


def normal_offset(parts, code):
    return parts.zero_mv + np.sum(bits(code) * parts.steps_mv, axis=-1)


def settle_residue_mv(blocks):
    """What is left of the kickback after the half period of settling. The
    closed follower's time constant is T/G, because gm1/Cc = G/T."""
    return blocks.kickback_mv * np.exp(-blocks.gain / 2)


# ---- SAR search -----------------------------------------------------------------

def search(parts, blocks):
    """The SAR's code for each part. Out reaches the closed-loop offset plus G
    times the input offset by the fire edge, and comp is high, clearing the
    trial bit, when out exceeds vcm by more than the latch's trip point."""
    count = len(parts.zero_mv)
    code = np.zeros(count, dtype=int)
    residue = settle_residue_mv(blocks)
    for k in reversed(range(BITS)):
        trial = code | (1 << k)
        offset = search_offset(parts, trial) - blocks.decision_zero_mv + parts.noise_mv[:, k]
        fired = (1 + blocks.gain) * offset + residue
        code = np.where(fired > parts.trip_mv, code, trial)
    return code


def residual_mv(parts, blocks, code, vin_step_v=0.0):
    """Offset in normal mode, th high, with vin stepped from the common mode
    by vin_step_v. The follower's finite loop gain leaves -step/(1 + A)."""
    return normal_offset(parts, code) - 1000 * vin_step_v / (1 + blocks.loop_gain)


# ---- drawn parts ----------------------------------------------------------------

def draw(blocks, count, rng):
    """Parts with the raw offset, DAC steps, latch trip point and decision
    noise drawn about the corner's nominal figures."""
    return Parts(
        zero_mv=blocks.zero_mv + blocks.offset_sigma_mv * rng.standard_normal(count),
        steps_mv=blocks.steps_mv * (1 + blocks.step_spread * rng.standard_normal((count, BITS))),
        half_mv=np.full(count, blocks.half_mv),
        trip_mv=blocks.trip_mv + blocks.trip_sigma_mv * rng.standard_normal(count),
        noise_mv=blocks.noise_mv * rng.standard_normal((count, BITS)),
    )


def parts_yield(parts, blocks):
    """Share of the given parts, in %, whose residual ends within the limit,
    and the residuals."""
    residual = residual_mv(parts, blocks, search(parts, blocks))
    return 100 * np.mean(np.abs(residual) <= LIMIT_MV), residual


def calibration_yield(blocks, count, rng):
    return parts_yield(draw(blocks, count, rng), blocks)


def latch_term_mv(parts, blocks):
    """Each part's latch trip point referred to the input through one
    integration, as the search sees it."""
    return parts.trip_mv / (1 + blocks.gain)


# ---- raw offset sweep -----------------------------------------------------------

def raw_sweep(blocks, reach_steps=4.0, increment_steps=0.02):
    """Nominal part with its raw offset swept about mid-scale. The raw offset
    is the offset with no net correction, which the search sees at code
    31.75 (net correction (2 code - 63) Iu - Iu/2)."""
    step = step_mv(blocks)
    raw_steps = np.arange(-reach_steps, reach_steps + increment_steps / 2, increment_steps)
    count = len(raw_steps)
    zero = raw_steps * step - 31.75 * step + blocks.half_mv
    parts = Parts(
        zero_mv=zero,
        steps_mv=np.tile(blocks.steps_mv, (count, 1)),
        half_mv=np.full(count, blocks.half_mv),
        trip_mv=np.full(count, blocks.trip_mv),
        noise_mv=np.zeros((count, BITS)),
    )
    return raw_steps, residual_mv(parts, blocks, search(parts, blocks))


# ---- drift after a trim at 27 C -------------------------------------------------

def heat(parts, cold, hot):
    """The given parts at the temperature of blocks hot. The VT mismatch is
    taken as constant, while every step follows 1/gm1 with the corner's
    nominal ratio."""
    return Parts(
        zero_mv=parts.zero_mv + hot.zero_mv - cold.zero_mv,
        steps_mv=parts.steps_mv * hot.steps_mv / cold.steps_mv,
        half_mv=parts.half_mv * hot.half_mv / cold.half_mv,
        trip_mv=parts.trip_mv,
        noise_mv=parts.noise_mv,
    )


def part_drift_mv(parts, cold, hot, code):
    """Change of the residual of the given parts, trimmed to code at 27 C
    (blocks cold), at the temperature of blocks hot."""
    return residual_mv(heat(parts, cold, hot), hot, code) - residual_mv(parts, cold, code)


def drift_mv(cold, hot, count, rng):
    """Change of the residual when a part trimmed at 27 C (blocks cold) is
    heated to 125 C (blocks hot)."""
    parts = draw(cold, count, rng)
    return part_drift_mv(parts, cold, hot, search(parts, cold))
