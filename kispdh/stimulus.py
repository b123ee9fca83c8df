import dataclasses

CYCLE = 62.5e-9
EDGE = 5e-9
TAU = 1e-6
VBASE = 0.25
ADC_LOW, ADC_HIGH = 0.4, 2.6

# cycles after READ entry, as the sequencer and the microcontroller run them
S1_OPEN, S3_CLOSE, S4_CLOSE = 1, 2, 4
PRECHARGE_OPEN, SAMPLE_CLOSE, SAMPLE_OPEN = 8, 9, 33
RESET_ENTRY = 36


@dataclasses.dataclass
class Capture:
    """One ARMED, WRITE, READ and RESET round of the core with its input shape."""
    kind: str                 # pulse (CR-RC) or ramp (written level: rise, plateau, then a WRITE ramp to the peak)
    peak: float               # input peak above ground, in V
    arm: float = 0.0
    step: float = 0.0         # height of the ramp
    duration: float = EDGE    # time of the ramp
    hold_read: float = 0.0    # extra READ time before the sample switch opens, for droop

    def __post_init__(self):
        if self.kind not in ("pulse", "ramp"):
            raise ValueError(f"unknown capture kind {self.kind!r}")

    @property
    def start(self):
        return self.arm + 0.5e-6

    @property
    def read(self):
        if self.kind == "pulse":
            return self.start + TAU + 0.5e-6
        return self.start + 3.0e-6

    @property
    def step_time(self):
        return self.start + 1.7e-6

    @property
    def sample_close(self):
        return self.read + SAMPLE_CLOSE * CYCLE

    @property
    def sampled(self):
        return self.read + SAMPLE_OPEN * CYCLE + self.hold_read

    @property
    def reset(self):
        return self.read + RESET_ENTRY * CYCLE + self.hold_read

    @property
    def precharge(self):
        return ADC_LOW if self.peak > 0.5 * (ADC_LOW + ADC_HIGH) else ADC_HIGH

    def shape(self):
        """B-source terms of the input above VBASE."""
        if self.kind == "pulse":
            x = f"max(time-{self.start:.6e},0)/{TAU:.3e}"
            return f"{self.peak - VBASE:.6f}*{x}*exp(1-{x})"
        # raised-cosine rise over 1 us, flat, then a fall over 0.5 us that ends the write
        height = self.peak - VBASE - self.step
        rise = f"min(max(time-{self.start:.6e},0)/1e-6,1)"
        fall_start = self.read - 0.5e-6
        fall = f"min(max(time-{fall_start:.6e},0)/0.5e-6,1)"
        edge = f"min(max(time-{self.step_time:.6e},0)/{self.duration:.4e},1)"
        return (f"({height:.6f}*0.5*(1-cos(3.14159265*{rise}))+{self.step:.6f}*{edge})"
                f"*0.5*(1+cos(3.14159265*{fall}))")


def schedule(captures, reset_cycles=96, start=1e-6):
    """Places the captures one after another, each armed reset_cycles after the previous RESET entry."""
    arm = start
    for capture in captures:
        capture.arm = arm
        arm = capture.reset + reset_cycles * CYCLE
    return captures


class Wave:
    """A PWL drive built from level changes with EDGE-long ramps."""

    def __init__(self, initial):
        self.points = [(0.0, initial)]

    def set(self, when, level):
        last_time, last_level = self.points[-1]
        if level == last_level:
            return
        if when <= last_time:
            raise ValueError(f"drive edges out of order at {when:.4g} s")
        self.points += [(when, last_level), (when + EDGE, level)]

    def pwl(self):
        return " ".join(f"{time:.6e} {level:.6g}" for time, level in self.points)


def switch_waves(captures, vdd, wake=0.3e-6):
    """Switch levels of the core (1 closes) over the schedule; S1, S2, S5 and S6 start closed, as in SETTLE."""
    closed = {"s1": 1, "s2": 1, "s3": 0, "s4": 0, "s5": 1, "s6": 1, "pd": 1, "precharge": 1, "sample": 0}
    waves = {name: Wave(level) for name, level in closed.items()}
    waves["pd"].set(wake, 0)
    for capture in captures:
        read, reset = capture.read, capture.reset
        events = [
            (capture.arm, "s5", 0), (capture.arm + CYCLE, "s6", 0),
            (read, "s2", 0), (read, "s5", 1), (read + S1_OPEN * CYCLE, "s1", 0),
            (read + S3_CLOSE * CYCLE, "s3", 1), (read + S4_CLOSE * CYCLE, "s4", 1),
            (read + PRECHARGE_OPEN * CYCLE, "precharge", 0), (read + SAMPLE_CLOSE * CYCLE, "sample", 1),
            (capture.sampled, "sample", 0),
            (reset, "s3", 0), (reset, "s4", 0), (reset, "s1", 1),
            (reset + CYCLE, "s2", 1), (reset + CYCLE, "s6", 1), (reset + 4 * CYCLE, "precharge", 1),
        ]
        for when, name, level in sorted(events):
            waves[name].set(when, level)
    lines = []
    for name, wave in waves.items():
        high = Wave(0)
        high.points = [(time, vdd * level) for time, level in wave.points]
        low = Wave(0)
        low.points = [(time, vdd * (1 - level)) for time, level in wave.points]
        lines.append(f"v{name} {name}_drive 0 pwl({high.pwl()})")
        lines.append(f"v{name}_b {name}_b_drive 0 pwl({low.pwl()})")
    return lines


def precharge_wave(captures):
    wave = Wave(captures[0].precharge)
    for previous, capture in zip(captures, captures[1:]):
        wave.set(previous.reset, capture.precharge)
    return f"vpre vpre 0 pwl({wave.pwl()})"


def vbl_leg():
    """VBL as the bias draws it: 5 uA through six rppd segments, decoupled by a cap_cmim."""
    lines = ["ivbl vdd vbl 5u"]
    lines += [f"xrl{n} {'vbl' if n == 1 else f'rl{n - 1}'} {'vss' if n == 6 else f'rl{n}'} vss rppd w=0.5e-6 "
              "l=19.4e-6 b=0" for n in range(1, 7)]
    return lines + ["xcbl vbl vss cap_cmim w=25e-6 l=25e-6"]


def drive_deck(captures, vdd):
    """Bench part shared by the core and the model: shaped input, switch drives, VBL leg and ADC load."""
    shape = " + ".join(capture.shape() for capture in captures)
    lines = [
        "* SUPPLIES AND BIAS",
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "ibias vdd ibias 5u",
        *vbl_leg(),
        "",
        "* SHAPED INPUT THROUGH 1 KOHM AND THE 20 FF WIRE",
        f"bshape shape 0 v = {VBASE} + {shape}",
        "rshape shape in 1k",
        "cwire in vss 20f",
        "",
        "* SWITCH DRIVES, 5 NS EDGES THROUGH 1 KOHM",
    ]
    lines += switch_waves(captures, vdd)
    for name in ("pd", "s1", "s2", "s3", "s4", "s5", "s6"):
        lines.append(f"r{name} {name}_drive {name} 1k")
        lines.append(f"r{name}_b {name}_b_drive {name}_b 1k")
    lines += [
        "",
        "* ADC LOAD",
        precharge_wave(captures),
        "cout_wire out vss 20f",
        "xsample_n out sample_drive adc vss sg13_hv_nmos w=4u l=0.45u",
        "xsample_p out sample_b_drive adc vdd sg13_hv_pmos w=8u l=0.45u",
        "xprecharge_n vpre precharge_drive adc vss sg13_hv_nmos w=4u l=0.45u",
        "xprecharge_p vpre precharge_b_drive adc vdd sg13_hv_pmos w=8u l=0.45u",
        "cadc adc vss 5p",
    ]
    return lines
