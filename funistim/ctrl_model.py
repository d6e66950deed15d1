"""Reference model of the frame receiver and sequencer."""

from dataclasses import dataclass

GUARD_CYCLES = 160
TIMEOUT_CYCLES = 19990
DAC_RESET_CYCLES = 6
FRAME_EDGES = 16
SYNC_STAGES = 2


@dataclass(frozen=True)
class Pins:
    """Input levels at one rising CLK edge."""
    rst_n: int = 1
    vddl_ok: int = 1
    sclk: int = 0
    cs_n: int = 1
    mosi: int = 0

    def __post_init__(self):
        for name in ("rst_n", "vddl_ok", "sclk", "cs_n", "mosi"):
            level = getattr(self, name)
            if isinstance(level, bool) or level not in (0, 1):
                raise ValueError(f"pin {name} is {level!r}, not 0 or 1")


@dataclass(frozen=True)
class Outputs:
    code: int
    dac_rst: int
    en: int
    dir: int
    armed: int
    short: int


@dataclass(frozen=True)
class Frame:
    enable: int
    direction: int
    code: int


def decode(word: int) -> Frame:
    """Split a 16-bit frame into EN, DIR and CODE; bits 13 to 10 are ignored."""
    if isinstance(word, bool) or not isinstance(word, int) or not 0 <= word < 1 << FRAME_EDGES:
        raise ValueError(f"frame word {word!r} is not a 16-bit integer")
    return Frame(enable=(word >> 15) & 1, direction=(word >> 14) & 1, code=word & 0x3FF)


def encode(enable: int, direction: int, code: int) -> int:
    if enable not in (0, 1) or direction not in (0, 1) or not 0 <= code < 1024:
        raise ValueError(f"no frame has EN={enable!r}, DIR={direction!r}, CODE={code!r}")
    return enable << 15 | direction << 14 | code


class Receiver:
    """Synchronisers and frame shift register, one call per CLK edge."""

    def __init__(self):
        self.reset()

    def reset(self):
        # Synchroniser flops reset to an idle bus: SCLK low, CS_N high
        self.stages = [(0, 1, 0)] * SYNC_STAGES
        self.previous_sclk = 0
        self.previous_cs_n = 1
        self.edges = 0
        self.word = 0

    def clock(self, pins: Pins) -> int | None:
        """Return the frame word that loads at this edge, or None."""
        sclk, cs_n, mosi = self.stages[0]
        loaded = None

        # Close the frame on a rising CS_N after exactly 16 SCLK rising edges
        if cs_n:
            if not self.previous_cs_n and self.edges == FRAME_EDGES:
                loaded = self.word
            self.edges = 0
        elif sclk and not self.previous_sclk:
            self.word = (self.word << 1 | mosi) & 0xFFFF
            self.edges = min(self.edges + 1, FRAME_EDGES + 1)

        # Advance the synchronisers
        self.previous_sclk, self.previous_cs_n = sclk, cs_n
        self.stages = self.stages[1:] + [(pins.sclk, pins.cs_n, pins.mosi)]
        return loaded


class Sequencer:
    """Load sequence, guard interval, ARMED and phase timeout."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.active = 0
        self.en = 0
        self.dir = 0
        self.dac_rst = 1
        self.code = 0
        self.armed = 0
        self.short = 0
        self.mode = "idle"
        self.guard = GUARD_CYCLES
        self.last_dir = None
        self.pending = None
        self.reset_left = 0
        self.phase_age = 0

    def outputs(self) -> Outputs:
        return Outputs(self.code, self.dac_rst, self.en, self.dir, self.armed, self.short)

    def clock(self, word: int | None) -> Outputs:
        guard_done = self.guard == 0
        armed = int(self.armed or guard_done)
        guard = self.guard - 1 if self.guard else 0
        age = self.phase_age + 1 if self.active else self.phase_age
        was_armed = self.armed

        # Short the electrode while idle once the guard has run. It falls a cycle
        # into a phase and never rises on the cycle that loads one.
        short = int(was_armed and guard_done and not self.active and self.mode == "idle"
                    and (self.short or word is None))

        if word is not None:
            frame = decode(word)
            self.dac_rst, self.code = 1, 0
            if not frame.enable:
                # Stop the phase and open the bridge
                if self.active:
                    guard = GUARD_CYCLES
                self.active = self.en = 0
                self.mode = "idle"
            else:
                self.pending = frame
                opposite = self.last_dir is not None and frame.direction != self.last_dir
                if self.active and frame.direction != self.dir:
                    # Reverse through the guard interval
                    self.active = self.en = 0
                    guard = GUARD_CYCLES
                    self.mode = "waiting"
                elif not was_armed or (not self.active and not guard_done and opposite):
                    self.mode = "waiting"
                else:
                    age = self.start()
        elif self.active and self.phase_age >= TIMEOUT_CYCLES - 1:
            # End a phase whose next frame was lost
            self.active, self.en, self.dac_rst, self.code = 0, 0, 1, 0
            guard = GUARD_CYCLES
            self.mode = "idle"
        elif self.mode == "waiting":
            if was_armed and (guard_done or self.pending.direction == self.last_dir):
                age = self.start()
        elif self.mode == "resetting":
            if self.reset_left == 0:
                self.dac_rst = 0
                self.mode = "running"
            else:
                self.reset_left -= 1
        elif self.mode == "running":
            self.code = self.pending.code

        self.armed, self.guard, self.phase_age, self.short = armed, guard, age, short
        return self.outputs()

    def start(self) -> int:
        # Close the bridge for a nonzero code only; code 0 leaves it dumping
        self.active = 1
        self.en = int(self.pending.code != 0)
        self.dir = self.last_dir = self.pending.direction
        self.reset_left = DAC_RESET_CYCLES - 1
        self.mode = "resetting"
        return 0


class Controller:
    """Receiver and sequencer stepped together at each rising CLK edge."""

    def __init__(self):
        self.receiver = Receiver()
        self.sequencer = Sequencer()
        self.loads = 0

    def reset(self):
        self.receiver.reset()
        self.sequencer.reset()

    def outputs(self) -> Outputs:
        return self.sequencer.outputs()

    def clock(self, pins: Pins) -> Outputs:
        """Outputs after the edge; the reset is asynchronous and wins over the edge."""
        if not (pins.rst_n and pins.vddl_ok):
            self.reset()
            return self.outputs()
        word = self.receiver.clock(pins)
        if word is not None:
            self.loads += 1
        return self.sequencer.clock(word)
