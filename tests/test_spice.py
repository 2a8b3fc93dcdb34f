import pytest

from tutla import spice


def test_override_replaces_the_corner_value(tmp_path):
    overrides = spice.corner_overrides(["cwire=0.3e-15"])
    assert overrides == {"cwire": "0.3e-15"}
    spice.prepare(tmp_path, "ss", overrides=overrides)
    lines = (tmp_path / "header.spice").read_text().splitlines()
    assert ".param cwire=0.3e-15" in lines
    assert ".param rscale=1.15" in lines
    assert not any(line.startswith(".param cwire=1.5e-16") for line in lines)


def test_override_after_a_given_header_comes_last(tmp_path):
    given = tmp_path / "given.spice"
    given.write_text(spice.header("tt"))
    folder = tmp_path / "run"
    spice.prepare(folder, "tt", header_file=str(given), overrides=spice.corner_overrides(["cwire=0.3e-15"]))
    params = [line for line in (folder / "header.spice").read_text().splitlines() if line.startswith(".param cwire")]
    assert params[-1] == ".param cwire=0.3e-15"


@pytest.mark.parametrize("item", ["cwre=0.3e-15", "cwire", "cwire=", "cwire=0.3f", "vdd=0.8", "=1"])
def test_unknown_or_garbled_override_fails(item):
    with pytest.raises(spice.SpiceError):
        spice.corner_overrides([item])


def test_spiceinit_from_many_threads_at_once(tmp_path, monkeypatch):
    from concurrent.futures import ThreadPoolExecutor
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    for _ in range(20):
        (tmp_path / "build/spice/.spiceinit").unlink(missing_ok=True)
        with ThreadPoolExecutor(max_workers=8) as pool:
            folders = list(pool.map(lambda _: spice.spiceinit(), range(8)))
        assert set(folders) == {tmp_path / "build/spice"}
        assert "set num_threads=1" in (tmp_path / "build/spice/.spiceinit").read_text()
    assert [path.name for path in (tmp_path / "build/spice").iterdir()] == [".spiceinit"]
