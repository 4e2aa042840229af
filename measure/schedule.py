from dataclasses import dataclass

PS = 1e-12

# CLOCK AND RESET, in picoseconds
EDGE_PS = 100
SLOW_PERIOD_PS = 1_000_000
SLOW_HIGH_PS = 500_000
SLOW_EDGES = 7                           # rising edges at 1 .. 7 us
RELEASE_PS = SLOW_PERIOD_PS + 1_000      # rst_n launched 1 ns after the 1 us edge
FAST_START_PS = 8_000_000
FAST_PERIOD_PS = 10_000
FAST_HIGH_PS = 5_000
FAST_CYCLES = 20
STOP_PS = FAST_START_PS + FAST_CYCLES * FAST_PERIOD_PS + 2_000
LAUNCH_DELAY_PS = 1_000
HOLD_PS = 100                            # stated hold time of every input

# CHECK WINDOWS
SAMPLE_MARGIN_PS = 200                   # read data sampled this long before the next edge
SETTLE_PS = 100_000                      # power-up latches settle, no invariant check
POWER_CYCLES = range(2, 18)
NEAR_READ_CYCLES = range(5, 12)
IDLE_CYCLES = range(13, 20)

# ARRAY
WORD_BITS = 16
REGISTERS = 16
NEAR_REGISTERS = 4
COLUMNS = WORD_BITS
PORTS = ("a", "b")
PATTERNS = (0, 1, 2, 3, 4, 5)
PATTERN_NAMES = {
    0: "checkerboard",
    1: "walking one",
    2: "all zero",
    3: "power workload",
    4: "near read energy",
    5: "walking one, launched at the stated hold",
}

# Both ports are enabled from power-up until the first fast cycle's inputs are launched, so the
# gating by cal_done is exercised on a far and a near register. None holds a port disabled.
BOOT_READS = {"a": 9, "b": 2}

POWER_WORD = 0xA5A5
NEAR_WORDS = (0x0841, 0x1102, 0x2204, 0x0408)


@dataclass(frozen=True)
class Cycle:
    index: int
    write: tuple[int, int] | None        # (register, word)
    read_a: int | None
    read_b: int | None

    def read(self, port):
        return self.read_a if port == "a" else self.read_b


@dataclass(frozen=True)
class Read:
    port: str
    cycle: int
    register: int
    word: int


def check_pattern(pattern):
    if isinstance(pattern, bool) or not isinstance(pattern, int) or pattern not in PATTERNS:
        raise ValueError(f"pattern {pattern!r} is not one of {', '.join(map(str, PATTERNS))}")
    return pattern


def slow_edge_ps(n):
    return n * SLOW_PERIOD_PS


def fast_edge_ps(k):
    return FAST_START_PS + k * FAST_PERIOD_PS


def launch_ps(k, pattern=0):
    """Launch time of fast cycle k's inputs after the edge before it: 1 ns, or the stated hold in pattern 5."""
    delay = HOLD_PS if check_pattern(pattern) == 5 else LAUNCH_DELAY_PS
    if k == 0:
        return slow_edge_ps(SLOW_EDGES) + delay
    return fast_edge_ps(k - 1) + delay


def rising_edges_ps():
    """Every rising clock edge of the run: the slow ones, then fast edges 0 .. FAST_CYCLES."""
    slow = [slow_edge_ps(n) for n in range(1, SLOW_EDGES + 1)]
    fast = [fast_edge_ps(k) for k in range(FAST_CYCLES + 1)]
    return slow + fast


def register_word(pattern, register):
    if pattern == 0:
        return 0xAAAA if register % 2 == 0 else 0x5555
    if pattern in (1, 5):
        return 1 << register
    if pattern == 2:
        return 0x0000
    if pattern == 3:
        return POWER_WORD
    return NEAR_WORDS[register]


def cycles(pattern):
    check_pattern(pattern)
    plan = []
    for k in range(FAST_CYCLES):
        write = read_a = read_b = None
        if pattern in (0, 1, 2, 5):
            if k < REGISTERS:
                write = (k, register_word(pattern, k))
            if 1 <= k <= REGISTERS:
                read_a = k - 1
            if 2 <= k <= REGISTERS + 1:
                read_b = k - 2
        elif pattern == 3:
            write = (k % REGISTERS, POWER_WORD)
            if k >= 1:
                read_a = (k - 1) % REGISTERS
            if k >= 2:
                read_b = (k - 2) % REGISTERS
        else:
            if k < len(NEAR_WORDS):
                write = (k, NEAR_WORDS[k])
            if 4 <= k <= 11:
                read_a = (k - 4) % len(NEAR_WORDS)
        plan.append(Cycle(k, write, read_a, read_b))
    return tuple(plan)


def reads(pattern):
    """Every scheduled read with the word it must return."""
    memory = {}
    result = []
    for cycle in cycles(pattern):
        for port in PORTS:
            register = cycle.read(port)
            if register is None:
                continue

            # A read of the register written in the same cycle is undefined.
            if cycle.write is not None and cycle.write[0] == register:
                raise AssertionError(f"cycle {cycle.index} reads register {register} while writing it")
            if register not in memory:
                raise AssertionError(f"cycle {cycle.index} reads register {register} before any write")
            result.append(Read(port, cycle.index, register, memory[register]))

        if cycle.write is not None:
            memory[cycle.write[0]] = cycle.write[1]
    return tuple(result)
