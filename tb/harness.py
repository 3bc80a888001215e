"""putik link harness"""

import csv
import random
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.handle import Immediate
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.link import LinkModel  # noqa: E402

WORD_PS = 2000
CK2_PS = 500
PERIOD_PS = 250
# clk_local runs 0.05 % slow against the word clocks, so its phase walks through theirs
LOCAL_PS = 2001
IDLE_WORDS = (0x5A3C, 0xC3A5, 0x96E1, 0x0E1B)
START_WORD = 0xD2B4
# putik_tx sends the alignment word as its guard words after each start word
GUARD_WORD = 0x0B3D
FLAGS = ("trained", "restart", "trim_timeout", "prbs_timeout", "sweep_timeout", "no_eye",
         "retrim_timeout", "align_timeout", "clock_lost", "idle_shift", "start_shift", "step_repeated",
         "track_discard", "resync", "tx_restart")
# status bits held until the user clears them
HELD_FLAGS = ("clock_lost", "idle_shift", "start_shift", "step_repeated", "track_discard", "tx_restart")
# the status bits that end a bring-up: trained, or a flag that stops calibration
BRING_UP_BITS = 0xFF
COMMANDS = {1: "measure", 2: "check", 3: "watch", 4: "quiet", 5: "align", 6: "scan"}
# word clocks from release to trained or flagged, with room for a receiver released 600 late
BRING_UP_WORDS = 9000


def flags_of(status):
    return {name: bool(status >> bit & 1) for bit, name in enumerate(FLAGS)}


def status_wrong(status, expect):
    """The status bits, by name, that differ from the values expected."""
    if not isinstance(status, int) or not 0 <= status < 1 << 16:
        raise ValueError(f"status {status!r} is not a 16-bit word")
    unknown = set(expect) - set(FLAGS)
    if unknown:
        raise KeyError(f"no status bits named {sorted(unknown)}")
    flags = flags_of(status)
    return [name for name, value in expect.items() if flags[name] != bool(value)]


def schedule_word(word):
    """A word with a one below a zero, bit 0 first: neither all zeros, all ones, nor zeros then
    ones. The receiver's sniff takes two such words in a row for a restarted transmitter."""
    if isinstance(word, bool) or not isinstance(word, int) or not 0 <= word < 1 << 16:
        raise ValueError(f"word {word!r} is not a 16-bit word")
    return bool(word & 0x7FFF & ~(word >> 1))


def idle_at_shift(shift, rng):
    """Five user words that hold the idle sequence from bit shift on, random bits around it."""
    if isinstance(shift, bool) or not isinstance(shift, int) or not 0 <= shift < 16:
        raise ValueError(f"shift {shift!r} lies outside 0 to 15")
    sequence = sum(word << 16 * index for index, word in enumerate(IDLE_WORDS))
    stream = rng.getrandbits(80) & ~(((1 << 64) - 1) << shift) | sequence << shift
    return [stream >> 16 * index & 0xFFFF for index in range(5)]


def ring_target(model, second, code):
    """The delay code at which the ring at the second corner runs at the period it had at code at
    the model's present corner, nearest first."""
    reference = model.ring_period(code)
    moved = LinkModel(second, noise_mv=0)
    return min(range(64), key=lambda other: abs(moved.ring_period(other) - reference))


def tracker_followed(trained, final, target):
    """Both delay codes stepped together, by at least one code towards the target and to within
    one code of it."""
    moves = [final[name] - trained[name] for name in ("dly_e", "dly_o")]
    wanted = target - trained["dly_e"]
    return moves[0] == moves[1] and moves[0] * wanted > 0 and abs(final["dly_e"] - target) <= 1


def log(message):
    print(f"# logic: {message}", flush=True)


class Link:
    """putik_tx and putik_rx joined through the link model, one nibble a ck2_tx edge."""

    def __init__(self, dut, params, noise_mv=None, seed=1, extra_bits=0):
        self.dut = dut
        self.model = LinkModel(params, noise_mv=noise_mv, seed=seed, extra_bits=extra_bits)
        self.random = random.Random(seed)
        self.strengths = (None, None)
        self.zero_channel = False
        self.trace = []
        self.sent = []
        self.expected = []
        self.received = []
        self.mismatches = 0
        self.stale_idle = 0
        self.source_on = False
        self.wake_times = []
        self.first_valid_after = {}
        self.verbose = False
        self.ring_half_ps = None
        self.ring_code = None
        self.ring_params = None
        # After a lost forwarded clock, words go missing: a tolerant scoreboard takes a valid word
        # found further on in the words sent, counts the words before it as lost, and records
        # every valid word that was never sent with its time.
        self.tolerant = False
        self.lost_words = 0
        self.wrong = []
        self.guard_valid = 0
        self.call0_ps = None

    # clocks, resets and the model

    async def start(self, divider_start=0, rx_release_words=0, local_phase_ps=0, local_ps=LOCAL_PS):
        dut = self.dut
        dut.rst_tx_n.value = 0
        dut.rst_rx_n.value = 0
        dut.divider_start.value = divider_start
        dut.rx_lag_ps.value = float(self.model.rx_clock_lag_ps)
        self.set_lags((0, 0), 0)
        dut.rx_clock_run.value = int(self.model.clock_runs)
        cocotb.start_soon(Clock(dut.ck2_tx, CK2_PS, unit="ps", impl="gpi").start())
        await Timer(local_phase_ps + 1, unit="ps")
        cocotb.start_soon(Clock(dut.clk_local, local_ps, unit="ps", impl="gpi").start())
        cocotb.start_soon(self.drive())
        cocotb.start_soon(self.watch_handshake())
        await Timer(20, unit="ns")

        # release the dies in the order asked
        first, second = (dut.rst_tx_n, dut.rst_rx_n) if rx_release_words >= 0 else (dut.rst_rx_n, dut.rst_tx_n)
        await FallingEdge(dut.ck2_tx)
        first.value = 1
        if rx_release_words:
            await Timer(abs(rx_release_words) * WORD_PS, unit="ps")
        second.value = 1
        self.released_ps = cocotb.utils.get_sim_time("ps")

    async def drive(self):
        dut, model = self.dut, self.model
        link_state, rxd_early = dut.link_state, dut.rxd_early
        falling = FallingEdge(dut.ck2_tx)
        while True:
            await falling
            if self.call0_ps is None:
                self.call0_ps = cocotb.utils.get_sim_time("ps")
            state = int(link_state.value)
            txd = [state >> i & 1 for i in range(4)]
            codes = (state >> 4 & 63, state >> 10 & 63, state >> 16 & 63, state >> 22 & 63)
            data_seg, clock_seg = state >> 28 & 15, state >> 32 & 15
            data_on, clock_on, gated = state >> 36 & 1, state >> 37 & 1, state >> 38 & 1
            ring_code = state >> 39 & 63
            next_on = state >> 45 & 1

            # map the segment enables onto the model's strengths
            strengths = (bin(data_seg).count("1"), bin(clock_seg).count("1") if clock_on else 0)
            if strengths != self.strengths:
                self.strengths = strengths
                model.data_strength, model.clock_strength = strengths
                dut.rx_clock_run.value = int(model.clock_runs)

            received = model.receive(txd, bool(data_on), codes, bool(gated), bool(next_on))
            self.set_ring(ring_code)
            if model.missed_falls:
                self.set_lags(model.toggle_lags(), self.early)
            if received is None:
                continue
            rxd, early = received
            if early != self.early:
                self.set_lags(self.lags, early)
            if self.zero_channel:
                rxd = [0, 0, 0, 0]

            # Write rxd_early at once rather than in the ReadWrite phase, to save a callback on
            # every edge. Only a delayed assignment reads it, so the nibble reaches rxd as before.
            rxd_early.value = Immediate(rxd[0] | rxd[1] << 1 | rxd[2] << 2 | rxd[3] << 3)

    def set_lags(self, lags, early):
        """Hand the test bench the lags of the next two ck2_rx toggles, in 4 GHz periods late, and
        the delay of the nibble that this edge presents, half a ck2_tx period less when it comes
        early."""
        base = float(self.model.rx_clock_lag_ps)
        if lags != getattr(self, "lags", None):
            self.lags = lags
            self.dut.ck2_lag_rise_ps.value = Immediate(base + PERIOD_PS * lags[0])
            self.dut.ck2_lag_fall_ps.value = Immediate(base + PERIOD_PS * lags[1])
            if not hasattr(self, "early"):
                self.dut.ck2_lag_fall_now.value = Immediate(base + PERIOD_PS * lags[1])
        if early != getattr(self, "early", None):
            self.early = early
            self.dut.rxd_delay_ps.value = Immediate(base + CK2_PS - CK2_PS / 2 * early)

    def set_ring(self, code):
        """Run the replica ring at the model's period for its code."""
        if code == self.ring_code and self.model.params is self.ring_params:
            return
        self.ring_code, self.ring_params = code, self.model.params
        half = round(0.5e12 * self.model.ring_period(code), 3)
        if half != self.ring_half_ps:
            self.ring_half_ps = half
            self.dut.ring_half_ps.value = half

    async def watch_handshake(self):
        """Record each calibration step as the datapath answers it."""
        rx = self.dut.rx
        while True:
            await rx.acknowledge.value_change
            await ReadOnly()
            row = {
                "time_ns": round(cocotb.utils.get_sim_time("ps") / 1000, 1),
                "step": COMMANDS.get(int(rx.framing.active.value), "?"),
                "trim_e": int(rx.trim_e.value), "trim_o": int(rx.trim_o.value),
                "dly_e": int(rx.dly_e.value), "dly_o": int(rx.dly_o.value),
                "ones_e": int(rx.ones_e.value), "ones_o": int(rx.ones_o.value),
                "errors_e": int(rx.errors_e.value), "errors_o": int(rx.errors_o.value),
                "held_e": int(rx.control.held_e.value), "held_o": int(rx.control.held_o.value),
            }
            self.trace.append(row)

    def write_trace(self, path):
        fields = ["time_ns", "step", "trim_e", "trim_o", "dly_e", "dly_o", "ones_e", "ones_o",
                  "errors_e", "errors_o", "held_e", "held_o"]
        with open(path, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=fields)
            writer.writeheader()
            writer.writerows(self.trace)

    # bring-up

    def status(self):
        return int(self.dut.status.value)

    def flag(self, name):
        return bool(self.status() >> FLAGS.index(name) & 1)

    def model_time_ps(self, seconds):
        """The test bench's time of a model time, from the first call's ck2_tx falling edge."""
        return self.call0_ps + (seconds - self.model.params["ck2_tx"]) * 1e12

    def miss_cycles(self, count, after=0, lobe="positive"):
        """Make the clock amplifier miss count 4 GHz cycles, and return the bench time of the
        first missed edge."""
        model = self.model
        first = model.miss_cycles(count, after=after, lobe=lobe)
        edge = model.even_line_rise(first, 0) if lobe == "positive" else model.even_line_fall(first, 0)
        return self.model_time_ps(edge)

    def codes(self):
        dut = self.dut
        return {name: int(getattr(dut, name).value) for name in ("trim_e", "trim_o", "dly_e", "dly_o")}

    async def bring_up(self, words=BRING_UP_WORDS):
        """Wait until the receiver is trained or flags, and return its status."""
        for _ in range(words // 64):
            await Timer(64 * WORD_PS, unit="ps")
            status = self.status()
            if status & BRING_UP_BITS:
                return status
        return self.status()

    # user words and the scoreboard

    async def source(self, words=None):
        """Offer a new random word at every tx_word_clk edge that takes one."""
        dut = self.dut
        self.source_on = True
        await RisingEdge(dut.tx_ready)
        while True:
            await FallingEdge(dut.tx.tx_word_clk)
            if self.source_on and int(dut.tx_ready.value):
                word = self.next_word()
                dut.tx_data.value = word
                taken = cocotb.utils.get_sim_time("ps") + WORD_PS // 2
                self.sent.append((word, taken))
                self.expected.append((word, taken))

    def next_word(self):
        if getattr(self, "planned", None):
            return self.planned.pop(0)
        return self.random.getrandbits(16)

    async def sink(self):
        """Check every valid receive word in order against the words sent."""
        dut = self.dut
        idle_run = 0
        await RisingEdge(dut.rx_valid)
        while True:
            await ReadOnly()
            idle_run = self.check_word(idle_run)
            await RisingEdge(dut.rx_word_clk)

    def check_word(self, idle_run):
        """Score one receive word and return the count of idle words seen in a row."""
        dut = self.dut
        now = cocotb.utils.get_sim_time("ps")
        if self.verbose:
            log(f"{now / 1000:.1f} ns: rx {int(dut.rx_word.value):04x} valid {int(dut.rx_valid.value)} "
                f"gate {int(dut.gate.value)} state {int(dut.rx.framing.word_state.value)} "
                f"trims {int(dut.trim_e.value)}/{int(dut.trim_o.value)} tx state {int(dut.tx.state.value)}")
        if not int(dut.rx_valid.value):
            return idle_run
        word = int(dut.rx_word.value)

        # the next word sent
        if self.expected and word == self.expected[0][0]:
            _, taken = self.expected.pop(0)
            self.received.append((word, taken, now))
            for index, exit_ps in enumerate(self.wake_times):
                if index not in self.first_valid_after and now > exit_ps:
                    self.first_valid_after[index] = now
            return 0

        # The first three words of the idle sequence leave valid before the fourth is seen, and
        # leave descrambled, so they are known by the receiver's raw word.
        if idle_run < 3 and int(dut.rx.framing.raw_word.value) == IDLE_WORDS[idle_run]:
            self.stale_idle += 1
            return idle_run + 1

        # a guard word is framing, never a user word
        if word == GUARD_WORD:
            self.guard_valid += 1
            log(f"guard word valid at {now / 1000:.1f} ns")

        if self.tolerant:
            for index, (sent, _) in enumerate(self.expected[:256]):
                if sent == word:
                    del self.expected[:index]
                    self.lost_words += index
                    _, taken = self.expected.pop(0)
                    self.received.append((word, taken, now))
                    return 0
            self.wrong.append((now, word))
            log(f"wrong word at {now / 1000:.1f} ns: {word:04x}")
            return 0

        self.mismatches += 1
        if self.mismatches <= 5:
            expected = " ".join(f"{w:04x}" for w, _ in self.expected[:4]) or "nothing"
            log(f"mismatch at {now / 1000:.1f} ns: received {word:04x}, expected {expected}")
        return 0

    def latencies(self):
        return [(seen - taken) / WORD_PS for _, taken, seen in self.received]

    async def idle(self, words):
        """Hold tx_idle for the given count of quiet word clocks, then record the exit."""
        dut = self.dut
        await self.request_idle()
        while int(dut.tx.state.value) != 6:
            await FallingEdge(dut.tx.tx_word_clk)
        for _ in range(words - 1):
            await FallingEdge(dut.tx.tx_word_clk)
        dut.tx_idle.value = 0

        # the first wake word is taken one edge after the schedule leaves idle
        await RisingEdge(dut.tx.tx_word_clk)
        await RisingEdge(dut.tx.tx_word_clk)
        self.wake_times.append(cocotb.utils.get_sim_time("ps"))

    async def request_idle(self):
        """Raise tx_idle just after a word edge, so the source sees tx_ready fall before it offers."""
        await RisingEdge(self.dut.tx.tx_word_clk)
        self.dut.tx_idle.value = 1

    # status clear

    async def clear_status(self, mask):
        """Write ones to status_clear for one clk_local cycle."""
        dut = self.dut
        await FallingEdge(dut.clk_local)
        dut.status_clear.value = mask
        await FallingEdge(dut.clk_local)
        dut.status_clear.value = 0

    async def clear_as_raised(self, mask, raised, cycles):
        """Write ones to status_clear in the clk_local cycle whose edge sets one of the bits in mask,
        and return the status read just after that edge, or None if no bit was raised in time.
        raised is the status block's vector of set requests, which changes only on clk_local."""
        dut = self.dut
        for _ in range(cycles):
            await FallingEdge(dut.clk_local)
            if int(raised.value) & mask:
                dut.status_clear.value = mask
                await RisingEdge(dut.clk_local)
                await ReadOnly()
                status = self.status()
                await FallingEdge(dut.clk_local)
                dut.status_clear.value = 0
                return status
        return None

    def exit_words(self):
        return [(self.first_valid_after[i] - t) / WORD_PS if i in self.first_valid_after else None
                for i, t in enumerate(self.wake_times)]
