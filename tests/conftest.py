import pytest


@pytest.fixture
def run_post(monkeypatch, capsys):
    """Runs a bench's measurement on the given waveforms; gives its exit code and printed figures."""
    def run(module, waves):
        monkeypatch.setattr(module.bench, "load", lambda name: waves)
        with pytest.raises(SystemExit) as stop:
            module.body()
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        return stop.value.code, {name: float(value) for name, value in printed.items()}
    return run
