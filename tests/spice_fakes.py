"""spice.run replaced by a list of outcomes, for the benches that retry a stopped run."""

from spotsigma import spice


def fake_runs(monkeypatch, outcomes, answer=lambda folder, name, outcome: outcome):
    """Each call takes the next outcome: an error text stops the run, anything else goes to answer."""
    calls = []

    def run(deck, folder, name):
        calls.append((name, deck))
        outcome = outcomes[len(calls) - 1]
        if isinstance(outcome, str):
            raise spice.SpiceError(outcome)
        return answer(folder, name, outcome)
    monkeypatch.setattr(spice, "run", run)
    return calls
