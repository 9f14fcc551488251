"""Mismatch sizing of the unit current source and the segmentation area sweep."""

import math
from dataclasses import dataclass

from scipy.stats import norm


class SizingError(ValueError):
    pass


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def _fraction(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 1:
        raise SizingError(f"{name} must lie strictly between 0 and 1, got {value!r}")
    return float(value)


def yield_constant(yield_fraction):
    """C, the inverse normal distribution at 0.5 + yield / 2."""
    return float(norm.ppf(0.5 + _fraction("yield", yield_fraction) / 2))


def yield_of_constant(constant):
    return float(2 * norm.cdf(_positive("C", constant)) - 1)


def per_sample_yield(all_pass_yield, samples):
    """Yield each sample needs so that all of them pass together with all_pass_yield."""
    if not isinstance(samples, int) or samples < 1:
        raise SizingError(f"samples must be a whole number of at least 1, got {samples!r}")
    return _fraction("yield", all_pass_yield) ** (1 / samples)


def inl_factor(bits):
    """0.5 sqrt(2^N - 1), the end-point INL of N bits in units of sigma_I (the thesis, equation 2.1)."""
    if not isinstance(bits, int) or bits < 1:
        raise SizingError(f"bits must be a whole number of at least 1, got {bits!r}")
    return 0.5 * math.sqrt(2 ** bits - 1)


def dnl_count(bits, thermometer_bits):
    """Units that change at the worst DNL step, 2^(Nbin + 1) - 1 (equation 2.4; 2^N - 1 for plain binary)."""
    if not isinstance(thermometer_bits, int) or not 0 <= thermometer_bits <= bits:
        raise SizingError(f"thermometer bits must lie in 0 to {bits}, got {thermometer_bits!r}")
    binary = bits - thermometer_bits
    return 2 ** bits - 1 if thermometer_bits == 0 else 2 ** (binary + 1) - 1


def unit_sigma(bits, inl_lsb, yield_fraction):
    """Largest sigma(I)/I of one LSB unit that keeps the INL within inl_lsb at the given yield (equation 3.1)."""
    return _positive("INL target", inl_lsb) / (yield_constant(yield_fraction) * inl_factor(bits))


def unit_area(sigma, a_vt_mv_um, a_beta_pct_um, overdrive_v):
    """Gate area W L in um2 from equation 3.5, with A_VT and A_beta for one device."""
    sigma = _positive("sigma(I)/I", sigma)
    a_vt = _positive("A_VT", a_vt_mv_um) * 1e-3
    a_beta = _positive("A_beta", a_beta_pct_um) * 1e-2
    overdrive = _positive("overdrive", overdrive_v)
    return (4 * a_vt ** 2 / overdrive ** 2 + a_beta ** 2) / sigma ** 2


def predicted_sigma(area_um2, a_vt_mv_um, a_beta_pct_um, overdrive_v):
    """sigma(I)/I of one device of the given gate area (equation 3.5)."""
    a_vt = _positive("A_VT", a_vt_mv_um) * 1e-3
    a_beta = _positive("A_beta", a_beta_pct_um) * 1e-2
    overdrive = _positive("overdrive", overdrive_v)
    return math.sqrt((4 * a_vt ** 2 / overdrive ** 2 + a_beta ** 2) / _positive("area", area_um2))


def aspect_ratio(current_ua, k_prime_ua_v2, overdrive_v):
    """W/L from the square law, I = k' / 2 (W/L) Vod^2."""
    return 2 * _positive("current", current_ua) / (
        _positive("k'", k_prime_ua_v2) * _positive("overdrive", overdrive_v) ** 2)


def unit_size(area_um2, ratio, grid=0.005):
    """W and L on the grid, each rounded up so that the area is never below the target."""
    area = _positive("area", area_um2)
    ratio = _positive("W/L", ratio)
    width = math.ceil(math.sqrt(area * ratio) / grid) * grid
    length = math.ceil(math.sqrt(area / ratio) / grid) * grid
    return round(width, 3), round(length, 3)


@dataclass(frozen=True)
class SweepRow:
    thermometer_bits: int
    inl_area: float
    dnl_area: float
    decode_area: float
    bound: bool = False

    @property
    def analog_area(self):
        return max(self.inl_area, self.dnl_area)

    @property
    def total_area(self):
        return self.analog_area + self.decode_area


def _inl_area(bits, dnl_unit_area, inl_lsb, dnl_lsb):
    return dnl_unit_area * (inl_factor(bits) * _positive("DNL limit", dnl_lsb) / _positive("INL limit", inl_lsb)) ** 2


def segmentation_sweep(bits, dnl_unit_area, decode_area, inl_lsb, dnl_lsb):
    """Analog, decoder and total area against the number of thermometer bits M = 0 to N.

    dnl_unit_area is the analog area that meets the DNL bound with every bit thermometer-coded
    (the thesis's A_unit). Areas scale as 1 / sigma^2, so the DNL bound needs dnl_unit_area times
    2^(Nbin + 1) - 1, and the INL bound a fixed area set by the ratio of the two limits.
    """
    dnl_unit_area = _positive("unit area", dnl_unit_area)
    decode_area = _positive("decoder area", decode_area)
    inl_area = _inl_area(bits, dnl_unit_area, inl_lsb, dnl_lsb)
    return [
        SweepRow(m, inl_area, dnl_unit_area * dnl_count(bits, m), decode_area * 2 ** m)
        for m in range(bits + 1)
    ]


def least_total(rows):
    """The row with the least total area; the first of equal rows."""
    if not rows:
        raise SizingError("empty sweep")
    best = rows[0]
    for row in rows[1:]:
        if row.total_area < best.total_area:
            best = row
    return best


def drawn_sweep(bits, dnl_unit_area, logic_area, decoder_areas, inl_lsb, dnl_lsb, segmentations=(4, 5, 6, 7)):
    """The sweep with drawn areas: 2^M switch cells' logic of logic_area each and the decoder block of
    decoder_areas[M], for every M of segmentations. The other rows hold the cells' logic alone and
    are marked as lower bounds, since no decoder is drawn for them."""
    dnl_unit_area = _positive("unit area", dnl_unit_area)
    logic_area = _positive("logic area", logic_area)
    if not isinstance(decoder_areas, dict):
        raise SizingError(f"decoder areas must map M to an area, got {decoder_areas!r}")
    unknown = sorted(set(decoder_areas) - set(segmentations), key=str)
    if unknown:
        raise SizingError(f"decoder area at M = {unknown[0]!r}, which is not one of "
                          f"{', '.join(map(str, segmentations))}")
    missing = [m for m in segmentations if m not in decoder_areas]
    if missing:
        raise SizingError(f"no decoder area at M = {', '.join(map(str, missing))}")
    decoders = {m: _positive(f"decoder area at M = {m}", area) for m, area in decoder_areas.items()}
    inl_area = _inl_area(bits, dnl_unit_area, inl_lsb, dnl_lsb)
    return [
        SweepRow(m, inl_area, dnl_unit_area * dnl_count(bits, m), logic_area * 2 ** m + decoders.get(m, 0.0),
                 bound=m not in decoders)
        for m in range(bits + 1)
    ]


def least_drawn(rows):
    """The drawn row with the least total; a lower bound at or below it leaves the optimum undecided."""
    drawn = [row for row in rows if not row.bound]
    best = least_total(drawn)
    for row in rows:
        if row.bound and row.total_area <= best.total_area:
            raise SizingError(f"undecided: M = {row.thermometer_bits} may need as little as "
                              f"{row.total_area:.0f} um2 without its decoder, against {best.total_area:.0f} um2 "
                              f"at M = {best.thermometer_bits}")
    return best
