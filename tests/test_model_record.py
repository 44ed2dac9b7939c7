import pytest

from model import record


def write_corner(folder, corner, transistors=True, rejection="10,45.0\n1e4,47.5\n"):
    place = folder / corner
    place.mkdir(parents=True)
    (place / "load_model.csv").write_text("load_ua,vpump_v\n0.60,12.10000\n1.20,11.87000\n")
    (place / "rejection.csv").write_text("frequency_hz,rejection_db\n" + rejection)
    if transistors:
        (place / "load_transistors.csv").write_text(
            "load_ua,model_v,transistor_v,drift_mv,settled,cpu_s\n1.20,11.87000,11.82500,-3.00,yes,150.0\n"
            "4.80,10.20000,10.00000,-30.00,no,151.0\n")


def test_record_known_answer_and_failed_corner(tmp_path):
    for corner in ("tt", "ss_cold"):
        write_corner(tmp_path, corner)
    log = tmp_path / "run.log"
    log.write_text("model_records tt: error_pct=0.4\nmodel_records ss_cold: error_pct=0.3\n"
                   "model_records ff_hot: the command of bench model_records exited with 1: error: x\n")
    runs = record.read_runs(tmp_path, log)
    assert runs["ff_hot"]["failed"] and not runs["tt"]["failed"]
    text = record.markdown(runs, "commit abc1234")
    # model 11.870 V against 11.825 V is 0.38 % high; the unsettled point is flagged
    assert "| tt | 1.2 uA | 11.870 V | 11.825 V | +0.38 % | -3.0 mV | 150 s |" in text
    assert "-30.0 mV, not settled" in text
    assert "| 10 Hz | 45.0 dB | 45.0 dB | failed |" in text
    assert "| 10 kHz | 47.5 dB | 47.5 dB | failed |" in text
    assert record.frequency_label(1e6) == "1 MHz"


def test_record_missing_or_garbled_input_fails(tmp_path):
    write_corner(tmp_path, "tt", rejection="10,many\n")
    write_corner(tmp_path, "ss_cold")
    write_corner(tmp_path, "ff_hot", transistors=False)
    log = tmp_path / "run.log"
    log.write_text("model_records tt: a\nmodel_records ss_cold: b\nmodel_records ff_hot: c\n")
    with pytest.raises(record.RecordError):
        record.read_runs(tmp_path, log)
    (tmp_path / "tt" / "rejection.csv").write_text("frequency_hz,rejection_db\n10,45.0\n")
    (tmp_path / "ss_cold" / "load_transistors.csv").unlink()
    with pytest.raises(record.RecordError):
        record.read_runs(tmp_path, log)
    log.write_text("model_records tt: a\n")
    with pytest.raises(record.RecordError):
        record.read_runs(tmp_path, log)
