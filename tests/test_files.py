import pytest

from cirfloat.files import replace_together, write_atomically, write_together


def test_write_together_writes_every_file_in_order(tmp_path):
    paths = write_together(tmp_path / "out", {"b.txt": "two\n", "a.txt": "one\n"})
    assert [path.name for path in paths] == ["b.txt", "a.txt"]
    assert (tmp_path / "out" / "a.txt").read_text() == "one\n"
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == ["a.txt", "b.txt"]


def test_write_together_failing_late_keeps_the_old_set(tmp_path):
    (tmp_path / "a.txt").write_text("old\n")
    (tmp_path / "b.part.txt").mkdir()      # the second temporary can't be written
    with pytest.raises(OSError):
        write_together(tmp_path, {"a.txt": "new\n", "b.txt": "new\n"})
    assert (tmp_path / "a.txt").read_text() == "old\n"
    assert not (tmp_path / "a.part.txt").exists()
    assert not (tmp_path / "b.txt").exists()


def test_write_together_into_a_file_fails(tmp_path):
    blocker = tmp_path / "out"
    blocker.write_text("a file\n")
    with pytest.raises(OSError):
        write_together(blocker, {"a.txt": "one\n"})
    assert blocker.read_text() == "a file\n"


def test_write_atomically_failing_keeps_the_old_file(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text("old\n")

    def fail(temporary):
        temporary.write_text("half")
        raise OSError("disk full")

    with pytest.raises(OSError, match="disk full"):
        write_atomically(path, fail)
    assert path.read_text() == "old\n"
    assert [item.name for item in tmp_path.iterdir()] == ["a.txt"]


def test_replace_together_keeps_a_binary_writer_suffix(tmp_path):
    seen = []

    def write(temporary):
        seen.append(temporary.name)
        temporary.write_bytes(b"\x00")

    replace_together([(tmp_path / "cell.gds", write), (tmp_path / "cell.coupling.md", lambda t: t.write_text("x"))])
    assert seen == ["cell.part.gds"]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["cell.coupling.md", "cell.gds"]


def test_replace_together_failing_late_leaves_no_new_file(tmp_path):
    def fail(temporary):
        raise OSError("disk full")

    with pytest.raises(OSError, match="disk full"):
        replace_together([(tmp_path / "cell.gds", lambda t: t.write_bytes(b"\x00")), (tmp_path / "cell.md", fail)])
    assert list(tmp_path.iterdir()) == []
