import pytest

from keel.characterise import records
from keel.characterise.run import RECORDS, Job, JobError, failed, run_jobs

RC = """* two transients on an RC node
R1 a b 1k
C1 b 0 1p
V1 a 0 pwl(0 0 1n 1)
.control
set num_threads=1
tran 10p 10n 0 10p
destroy all
tran 10p 20n 0 10p
.endc
.end
"""


def test_run_records_time_points_and_cpu(tmp_path):
    run_jobs([Job("tt/keel_hv_inv_1/A_Y", RC, "arc")], tmp_path, 1)
    (found,) = records.read(tmp_path / RECORDS)
    # 1001 points at 10 ps over 10 ns and 2001 over 20 ns, each with ngspice's own breakpoint points
    assert found.name == "tt/keel_hv_inv_1/A_Y" and found.kind == "arc"
    assert found.points == 1011 + 2011
    assert found.cpu_seconds > 0
    assert (found.corner, found.cell) == ("tt", "keel_hv_inv_1")


def test_records_append_across_calls(tmp_path):
    run_jobs([Job("tt/a/x", RC, "arc")], tmp_path, 1)
    run_jobs([Job("tt/b/x", RC, "arc")], tmp_path, 1)
    assert [record.name for record in records.read(tmp_path / RECORDS)] == ["tt/a/x", "tt/b/x"]


@pytest.mark.parametrize("line", ["tt/a/x\tarc\t12", "tt/a/x\tarc\ttwelve\t1.0", "tt/a/x\tarc\t12\tnan",
                                  "tt/a/x\tarc\t-1\t1.0", "\tarc\t12\t1.0", "tt/a/x arc 12 1.0"])
def test_garbled_record_fails(tmp_path, line):
    path = tmp_path / RECORDS
    path.write_text(f"tt/a/y\tarc\t10\t0.5\n{line}\n")
    with pytest.raises(records.RecordError, match=f"{RECORDS}:2: garbled"):
        records.read(path)


def test_missing_or_empty_records_fail(tmp_path):
    with pytest.raises(records.RecordError, match="no job records"):
        records.read(tmp_path / RECORDS)
    (tmp_path / RECORDS).write_text("")
    with pytest.raises(records.RecordError, match="no job records"):
        records.read(tmp_path / RECORDS)
    with pytest.raises(records.RecordError, match="run make lib first"):
        records.stage(tmp_path, "lib")


def record(name, points, cpu):
    return records.Record(name, "arc", points, cpu)


def test_compare_is_old_over_new():
    old = [record("tt/a/x", 300, 30.0), record("ss/a/x", 100, 10.0)]
    new = [record("tt/a/x", 100, 10.0), record("ss/a/x", 50, 2.0)]
    rows = records.compare(old, new, lambda found: found.corner)
    assert rows == [("ss", 1, 100, 10.0, 1, 50, 2.0, 2.0, 5.0), ("tt", 1, 300, 30.0, 1, 100, 10.0, 3.0, 3.0)]
    # swapped sides give the inverse
    assert records.compare(new, old, lambda found: "")[0][-1] == pytest.approx(12.0 / 40.0)


def test_compare_fails_on_a_key_of_one_side_or_a_zero():
    with pytest.raises(records.RecordError, match="ff: on one side only"):
        records.compare([record("tt/a/x", 1, 1.0)], [record("tt/a/x", 1, 1.0), record("ff/a/x", 1, 1.0)],
                        lambda found: found.corner)
    with pytest.raises(records.RecordError, match="cannot be compared"):
        records.compare([record("tt/a/x", 1, 1.0)], [record("tt/a/x", 0, 1.0)], lambda found: "")


@pytest.mark.parametrize("line", [
    'doAnalyses: TRAN:  Timestep too small; time = 2.931e-08, timestep = 2.5e-23: trouble with node "vin#branch"',
    "tran simulation(s) aborted",
    "Error: no such vector d_r",
])
def test_stopped_transient_fails_the_job(line):
    with pytest.raises(JobError, match="ngspice reported"):
        failed(f"keel 0 0 0 1e-12 2e-12\n{line}\nkeel 0 0 1 1e-12 2e-12\n", "tt/keel_hv_inv_1/A_Y")
    failed("keel 0 0 0 1e-12 2e-12\nNo. of Data Rows : 12\n", "tt/keel_hv_inv_1/A_Y")
