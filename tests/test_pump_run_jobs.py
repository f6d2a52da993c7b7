import pump
import spicerun


def test_static_and_hold_decks_take_the_retry_and_others_run_once(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(spicerun, "run_retried",
                        lambda deck, name, first, second, folder: (calls.append(("retried", name)) or f"log {name}", first))
    monkeypatch.setattr(spicerun, "run_deck",
                        lambda deck, name, folder=None: calls.append(("once", name)) or f"log {name}")
    logs = pump.run_jobs([("deck", "static3"), ("deck", "currents"), ("deck", "hold")], tmp_path)
    assert logs == {"static3": "log static3", "currents": "log currents", "hold": "log hold"}
    assert sorted(calls) == [("once", "currents"), ("retried", "hold"), ("retried", "static3")]
