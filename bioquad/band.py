"""The filter's two ranges. Every bench frequency is given for the 4 MHz range and scales by band_mhz/4."""

import dataclasses
import math

BANDS_MHZ = (4, 1)


class BandError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Band:
    mhz: int

    def __post_init__(self):
        if isinstance(self.mhz, bool) or self.mhz not in BANDS_MHZ:
            raise BandError(f"band_mhz is {self.mhz!r}, where only 4 or 1 is a range")

    @classmethod
    def parse(cls, text):
        """The range from the text of SIGNOFF_BAND_MHZ or a deck parameter; a missing or other value fails."""
        if text is None or not str(text).strip():
            raise BandError("band_mhz is not set: run this bench through signoff with band_mhz = 4 or 1")
        try:
            value = float(text)
        except ValueError:
            raise BandError(f"band_mhz is {text!r}, not a number") from None
        if not math.isfinite(value) or value not in BANDS_MHZ:
            raise BandError(f"band_mhz is {text!r}, where only 4 or 1 is a range")
        return cls(int(value))

    @property
    def scale(self):
        return self.mhz / 4

    @property
    def lowband(self):
        """Level of the lowband pin, as a fraction of vdd."""
        return int(self.mhz == 1)

    @property
    def target_hz(self):
        return self.mhz * 1e6

    def hz(self, at_4mhz):
        return at_4mhz * self.scale

    def seconds(self, at_4mhz):
        return at_4mhz / self.scale
