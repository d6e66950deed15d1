"""SPI frame stimulus for the whole-driver benches."""

from dataclasses import dataclass

SCLK_HALF_NS = 100.0
EDGE_NS = 2.0
LEAD_NS = 100.0


@dataclass(frozen=True)
class Frame:
    """One SPI frame: start time, word and bit count (16 is a complete frame)."""

    start_ns: float
    word: int
    bits: int = 16


def word(en: int, direction: int, code: int) -> int:
    """Pack EN, DIR and CODE into a 16-bit frame word."""
    if not 0 <= code <= 1023:
        raise ValueError(f"code {code} out of range")
    if en not in (0, 1) or direction not in (0, 1):
        raise ValueError("en and direction are single bits")
    return (en << 15) | (direction << 14) | code


def frame_bits(frame: Frame) -> list[int]:
    """Bits sent MSB first. A longer frame repeats the last bit past bit 0."""
    if frame.bits < 1:
        raise ValueError("a frame has at least one bit")
    bits = [(frame.word >> (15 - index)) & 1 for index in range(min(frame.bits, 16))]
    bits += [frame.word & 1] * (frame.bits - 16)
    return bits


def frame_end_ns(frame: Frame) -> float:
    """Time of the CS_N rising edge of a frame."""
    return frame.start_ns + LEAD_NS + 2 * SCLK_HALF_NS * frame.bits + LEAD_NS


class Waveform:
    """Piecewise-linear logic waveform with fixed edges."""

    def __init__(self, level: int = 0):
        self.points: list[tuple[float, int]] = [(0.0, level)]

    def set(self, time_ns: float, level: int) -> None:
        last_time, last_level = self.points[-1]
        if time_ns < last_time + EDGE_NS:
            raise ValueError(f"edge at {time_ns} ns overlaps the one at {last_time} ns")
        if level != last_level:
            self.points.append((time_ns, last_level))
            self.points.append((time_ns + EDGE_NS, level))

    def pwl(self, high: str) -> str:
        """PWL argument list in ns, with the high level as a SPICE expression."""
        parts = []
        for time_ns, level in self.points:
            parts.append(f"{time_ns:g}n {high if level else '0'}")
        return " ".join(parts)


def spi_waveforms(frames: list[Frame]) -> dict[str, Waveform]:
    """SCLK, CS_N and MOSI for a list of frames in SPI mode 0."""
    sclk, cs_n, mosi = Waveform(0), Waveform(1), Waveform(0)
    last_end = -1.0
    for frame in sorted(frames, key=lambda f: f.start_ns):
        if frame.start_ns <= last_end:
            raise ValueError(f"frame at {frame.start_ns} ns starts before the last one ended")
        cs_n.set(frame.start_ns, 0)
        first_rise = frame.start_ns + LEAD_NS
        for index, bit in enumerate(frame_bits(frame)):
            rise = first_rise + 2 * SCLK_HALF_NS * index
            mosi.set(rise - SCLK_HALF_NS + 10.0, bit)
            sclk.set(rise, 1)
            sclk.set(rise + SCLK_HALF_NS, 0)
        last_end = frame_end_ns(frame)
        cs_n.set(last_end, 1)
        mosi.set(last_end + SCLK_HALF_NS / 2, 0)
    return {"SCLK": sclk, "CS_N": cs_n, "MOSI": mosi}
