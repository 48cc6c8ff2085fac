Malformed sizing tables, each with one bad row (written for `tests/test_sizing.py`):
the reader must stop with an error naming this file, the line and the field.
