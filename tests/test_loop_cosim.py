import shutil

import numpy as np
import pytest

import loop
import measure

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None or shutil.which("iverilog") is None,
                                reason="ngspice and iverilog are needed for the d_cosim link")

VDD = 1.8


def cosim_deck(folder, ones, done=0, run_time=400e-9, stop=None, edges=0, div=None):
    """The logic alone in ngspice, fed a fixed TDC word, as the loop deck wires it.
    FINE is the 8.4 preset, here 131.3125, which drives fine code 131."""
    image = loop.build_logic(folder, band=7, fine=131 * 16 + 5, tdc_norm=128, dco_norm=128, lead=500e-12,
                             skip=0, done=done, edges=edges)
    inputs = ["refck", "reset_n", "enable"] + loop.TDC_BITS + ["div"]
    outputs = loop.CODES + ["align", "lock"] + loop.COUNT_BITS + ["ref_out", "done"]
    word = ["qhigh" if k < ones else "qlow" for k in range(31, -1, -1)]
    text = "\n".join([
        "* d_cosim link",
        f"vref refck 0 pulse(0 {VDD} 5n 100p 100p 9.9n 20n)",
        f"vreset reset_n 0 pwl(0 {VDD} 20p {VDD} 30p 0 200p 0 210p {VDD})",
        f"venable enable 0 {VDD}",
        f"vhigh qhigh 0 {VDD}",
        "vlow qlow 0 0",
        f"vdiv div 0 {div}" if div else "vdiv div 0 0",
        f"ain [refck reset_n enable {' '.join(word)} div] [{' '.join(n + '_d' for n in inputs)}] to_logic",
        f".model to_logic adc_bridge in_low={VDD / 2} in_high={VDD / 2} rise_delay=10p fall_delay=10p",
        f"alogic [{' '.join(n + '_d' for n in inputs)}] [{' '.join(n + '_d' for n in outputs)}] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{image.name}"] delay=10p',
        f"aout [{' '.join(n + '_d' for n in outputs)}] [{' '.join(outputs)}] from_logic",
        f".model from_logic dac_bridge out_low=0 out_high={VDD} t_rise=50p t_fall=50p",
        *[f"r{n} {n} 0 1meg" for n in outputs],
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        *([f"stop when {stop}"] if stop else []),
        f"tran 20p {run_time:.6g} 0 100p",
        "wrdata cosim.txt " + " ".join(f"v({n})" for n in outputs),
        ".endc",
        ".end",
    ])
    deck = folder / "cosim.cir"
    deck.write_text(text + "\n")
    loop.run_ngspice(deck, folder / "cosim.log")
    return measure.load_wrdata(folder / "cosim.txt", outputs)


def word_at(data, names, time):
    value = 0
    for name in names:
        t, v = data[name]
        value = 2 * value + int(np.interp(time, t, v) > VDD / 2)
    return value


@pytest.fixture(scope="module")
def late_divider(tmp_path_factory):
    return cosim_deck(tmp_path_factory.mktemp("late"), ones=28)


@pytest.fixture(scope="module")
def early_divider(tmp_path_factory):
    return cosim_deck(tmp_path_factory.mktemp("early"), ones=4)


def test_preset_codes_from_reset(late_divider):
    assert word_at(late_divider, loop.CODES[0:4], 2e-9) == 7
    assert word_at(late_divider, loop.CODES[4:12], 2e-9) == 131
    assert word_at(late_divider, loop.CODES[12:17], 2e-9) == 16
    assert word_at(late_divider, ["align", "lock"], 2e-9) == 0


def test_count_reaches_the_logic_msb_first(late_divider, early_divider):
    assert word_at(late_divider, loop.COUNT_BITS, 150e-9) == 28
    assert word_at(early_divider, loop.COUNT_BITS, 150e-9) == 4


def test_late_divider_raises_the_code(late_divider):
    # Kp is 0.6875 LSB a step at N = 16, so +12 steps add about 8 LSB at once,
    # and the integrator adds 0.13 LSB a cycle after that.
    first = word_at(late_divider, loop.CODES[4:12], 70e-9)
    later = word_at(late_divider, loop.CODES[4:12], 395e-9)
    assert 138 <= first <= 141
    assert later >= first + 2


def test_early_divider_lowers_the_code(early_divider):
    first = word_at(early_divider, loop.CODES[4:12], 70e-9)
    later = word_at(early_divider, loop.CODES[4:12], 395e-9)
    assert 121 <= first <= 124
    assert later <= first - 2


# RUN END

@pytest.fixture(scope="module")
def centred(tmp_path_factory):
    # Code 16 holds the lock detector's window, so lock rises after 32 cycles.
    return cosim_deck(tmp_path_factory.mktemp("centred"), ones=16, done=3, run_time=1e-6)


def test_done_rises_a_few_cycles_after_lock(centred):
    t, lock = centred["lock"]
    _, done = centred["done"]
    lock_rise = t[np.argmax(lock > VDD / 2)]
    done_rise = t[np.argmax(done > VDD / 2)]
    assert lock.max() > VDD / 2 and done.max() > VDD / 2
    # three or four locked cycles, then the next falling reference edge
    assert 3 * 20e-9 < done_rise - lock_rise < 5 * 20e-9
    assert (done_rise - 15e-9) % 20e-9 < 1e-9


def test_done_stays_low_when_not_asked(late_divider):
    assert late_divider["done"][1].max() < VDD / 2


def test_a_stop_on_done_ends_the_run_early(tmp_path):
    data = cosim_deck(tmp_path, ones=16, done=3, run_time=2e-6, stop=f"v(done) > {VDD / 2}")
    end = data["done"][0][-1]
    assert 700e-9 < end < 900e-9


def test_done_rises_two_nanoseconds_after_the_counted_reference_edge(tmp_path):
    # A divider at 50 MHz from 3 ns starts the stimulus, whose edges then come
    # every 20 ns; done follows the third of them by 2 ns.
    div = f"pulse(0 {VDD} 3n 100p 100p 9.9n 20n)"
    data = cosim_deck(tmp_path, ones=16, edges=3, run_time=200e-9, div=div)
    t, ref = data["ref_out"]
    rises = measure.crossings(t, ref, VDD / 2, "rise")
    done = measure.crossings(*data["done"], VDD / 2, "rise")
    assert len(rises) >= 4 and len(done) == 1
    assert done[0] - rises[2] == pytest.approx(2e-9, abs=0.1e-9)
