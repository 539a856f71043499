Generated, not edited: the model's tables for the logic bench, written from tests/cases/measure_tt.json (a copy of the `model` bench's measure.json at tt) by `python3 -m model tests/cases/measure_tt.json --tables tests/cases/model_tables_tt`.
