import numpy as np
import pytest

from kayfold import transient, wholecircuit

VDD = 1.2


def record(code=21, gain_db=12.0, en_at=0.5e-6, done_at=3.75e-6, supply_ma=5.0, ld_ma=5.02, ls_ma=2.5, lo_ma=2.5):
    slow = np.linspace(0, wholecircuit.TONE_START, 4001)[:-1]
    fast = np.arange(wholecircuit.TONE_START, wholecircuit.STOP, 1e-12)
    time = np.concatenate((slow, fast))
    step = lambda at: np.where(time >= at, VDD, 0.0)  # noqa: E731
    columns = {"time": time, "en": step(en_at), "done": step(done_at)}
    for bit, name in zip(range(4, -1, -1), wholecircuit.CODE_NODES):
        columns[name] = np.full(time.size, VDD if code >> bit & 1 else 0.0)
    amplitude = 0.01
    tone = np.where(time >= wholecircuit.TONE_START,
                    amplitude * np.sin(2 * np.pi * wholecircuit.TONE_HZ * (time - wholecircuit.TONE_START)), 0.0)
    columns["rf_source"] = tone
    columns["rfout"] = -tone / 2 * 10 ** (gain_db / 20)
    columns["vdd"] = np.full(time.size, VDD)
    columns["i(vdd)"] = np.full(time.size, -supply_ma * 1e-3)
    columns["i(l.xdut.xanalog.xld.l1)"] = np.full(time.size, ld_ma * 1e-3)
    columns["i(l.xdut.xanalog.xls.l1)"] = np.full(time.size, ls_ma * 1e-3)
    columns["i(l.xdut.xanalog.xlo.l1)"] = np.full(time.size, lo_ma * 1e-3)
    return columns


def test_known_whole_run():
    result = wholecircuit.figures(record(), VDD)
    assert result["cal_time_us"] == pytest.approx(3.25, abs=1e-3)
    assert result["code"] == 21
    assert result["gain_db"] == pytest.approx(12.0, abs=0.05)
    assert result["power_mw"] == pytest.approx(6.0, rel=1e-6)
    assert result["i2_ma"] == pytest.approx(2.5, rel=1e-6)
    assert result["iaux_ua"] == pytest.approx(20.0, rel=1e-6)


def test_code_bits_are_read_msb_first():
    assert wholecircuit.figures(record(code=0b00011), VDD)["code"] == 3
    assert wholecircuit.figures(record(code=0b11000), VDD)["code"] == 24


def test_branch_currents_keep_their_sign():
    result = wholecircuit.figures(record(ld_ma=4.99, ls_ma=2.0, lo_ma=3.0), VDD)
    assert result["i2_ma"] == pytest.approx(3.0)
    assert result["iaux_ua"] == pytest.approx(-10.0)


def test_done_after_the_tone_fails():
    with pytest.raises(wholecircuit.BenchError):
        wholecircuit.figures(record(done_at=4.01e-6), VDD)


@pytest.mark.parametrize("read, make", [("figures", "record"), ("parked_code", "parked_record")])
def test_done_that_never_rises_fails(read, make):
    columns = globals()[make]()
    columns["done"] = np.zeros_like(columns["time"])
    with pytest.raises(transient.WaveformError):
        getattr(wholecircuit, read)(columns, VDD)


def test_missing_vector_fails():
    columns = record()
    del columns["rfout"]
    with pytest.raises(transient.WaveformError):
        wholecircuit.figures(columns, VDD)


def test_tone_levels():
    assert wholecircuit.tone_volts(-30) == pytest.approx(0.02, rel=1e-9)
    assert wholecircuit.tone_volts(-40) == pytest.approx(0.02 / np.sqrt(10), rel=1e-9)


def test_aux_off_copy_grounds_only_the_aux_gate(tmp_path):
    text = wholecircuit.aux_gate_grounded(tmp_path).read_text()
    original = (wholecircuit.ROOT / wholecircuit.TOPS[0]).read_text()
    assert wholecircuit.AUX_CORE_LINE not in text
    assert text.count("vb1 vb2 vss vdd vss lna_core") == 1
    assert len(text.splitlines()) == len(original.splitlines())


def test_aux_off_copy_needs_the_core_line(tmp_path, monkeypatch):
    monkeypatch.setattr(wholecircuit, "AUX_CORE_LINE", "Xcore with other ports")
    with pytest.raises(wholecircuit.BenchError):
        wholecircuit.aux_gate_grounded(tmp_path)


def parked_record(code=21, en_at=0.5e-6, done_at=3.75e-6, later=None):
    """A calibration run that ends at PARKED_STOP, the code settling to its final value when done rises."""
    time = np.linspace(0, wholecircuit.PARKED_STOP, 38001)
    step = lambda at: np.where(time >= at, VDD, 0.0)  # noqa: E731
    columns = {"time": time, "en": step(en_at), "done": step(done_at)}
    for bit, name in zip(range(4, -1, -1), wholecircuit.CODE_NODES):
        final = VDD if code >> bit & 1 else 0.0
        earlier = VDD if (later if later is not None else code) >> bit & 1 else 0.0
        columns[name] = np.where(time >= done_at, final, earlier)
    return columns


def test_parked_code_is_read_after_done():
    result = wholecircuit.parked_code(parked_record(code=0b10110, later=0b01001), VDD)
    assert result["code"] == 0b10110
    assert result["cal_time_us"] == pytest.approx(3.25, abs=1e-3)
    assert wholecircuit.parked_code(parked_record(code=0b00011), VDD)["code"] == 3


def test_parked_code_too_close_to_the_end_fails():
    with pytest.raises(wholecircuit.BenchError, match="too late"):
        wholecircuit.parked_code(parked_record(done_at=wholecircuit.PARKED_STOP - 5e-9), VDD)


def test_runs_end_after_their_last_figure():
    assert wholecircuit.STOP > wholecircuit.GAIN_END == pytest.approx(4.015e-6)
    assert wholecircuit.STOP - wholecircuit.GAIN_END <= wholecircuit.OUTPUT_STEP
    assert wholecircuit.EN_RISE + 3.2475e-6 + wholecircuit.PARKED_READ < wholecircuit.PARKED_STOP < wholecircuit.TONE_START
