import math

# TIMELINE
# Edges of the 500 ns baseline cycle; the engine scales them with the clock period.
BASE_PERIOD_NS = 500.0
PHASES = {
    "PH_S": ((0, 245),),
    "PH_SE": ((0, 160),),
    "PH_RST": ((0, 155),),
    "PH_SNC": ((165, 247),),
    "PH_A1": ((255, 370),),
    "PH_A2": ((375, 495),),
    "PH_CHA": ((0, 160), (250, 370)),
    "PH_CHB": ((375, 750),),
}

# CHOICES AND ASSUMPTIONS
UNIT_TARGET_FF = 50.0
UNIT_MIN_W_UM = 0.5             # narrowest unit that the layout frame draws
SNC_UNIT_MISS = 0.15            # whole C_SNC units against C_X/A_OP
# The shortest PH_SNC that the SNC closure may leave: 20 ns for the devices, and at fast clocks a
# quarter of the full window, which is about 20 ns at 2 MHz
MIN_SNC_WINDOW_NS = 20.0
MIN_SNC_WINDOW_SHARE = 0.25

# ESTIMATES
PARASITIC_SUM_FF = 30.0         # summing-node wiring
PARASITIC_OUT_FF = 30.0         # FIA output wiring and junctions
NEXT_STAGE_FF = 100.0           # quantizer input on the integrator output
PHASE_NET_WIRING_FF = 50.0      # each phase net
BUFFER_SHARE = 0.5              # phase buffer self-load against the switch gates it drives

# AGREEMENT FACTORS
# The gain integration leaves out the rail-switch drop, junction loads and the gate's
# drift with the rails, and the tables are interpolated in W.
GAIN_FACTOR = 1.3
UNBUILT_FACTOR = 1.5
SUPPLY_FACTOR = 1.5


def scaled_phases(spec):
    scale = spec.period_ns / BASE_PERIOD_NS
    return {name: [[round(start * scale, 3), round(stop * scale, 3)] for start, stop in windows]
            for name, windows in PHASES.items()}


def duration(phases, name, index=0):
    start, stop = phases[name][index]
    return (stop - start) * 1e-9


def round_up(value, step):
    return round(math.ceil(value / step - 1e-9) * step, 6)


def counted(number, noun, style="g"):
    """A count with its noun, as in 1 unit, 2 units or 1.74 units."""
    text = format(number, style)
    return f"{text} {noun}" if text == "1" else f"{text} {noun}s"
