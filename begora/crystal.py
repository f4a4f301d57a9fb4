import math
from dataclasses import dataclass

RECORD_TOLERANCE_PPM = 1.0


@dataclass(frozen=True)
class Crystal:
    name: str
    frequency_hz: float
    load_capacitance_f: float
    rm_ohm: float
    cm_f: float
    lm_h: float
    c0_f: float

    @property
    def series_frequency_hz(self):
        return 1.0 / (2 * math.pi * math.sqrt(self.lm_h * self.cm_f))

    def frequency_at(self, load_f):
        # the motional arm in series with C0 and the load in parallel
        return self.series_frequency_hz * math.sqrt(1 + self.cm_f / (self.c0_f + load_f))

    @property
    def load_frequency_hz(self):
        return self.frequency_at(self.load_capacitance_f)

    @property
    def load_error_ppm(self):
        return (self.load_frequency_hz / self.frequency_hz - 1) * 1e6

    @property
    def quality_factor(self):
        return 2 * math.pi * self.series_frequency_hz * self.lm_h / self.rm_ohm

    @property
    def pulling_ppm_per_pf(self):
        # d(ln f)/d(CL) of frequency_at, in ppm per pF
        total = self.c0_f + self.load_capacitance_f
        return -self.cm_f / (2 * total * (total + self.cm_f)) * 1e-12 * 1e6
