**Not yet recorded.** ``make model-check`` writes
``doc/datasheet/model_check.txt``, and no run of it has been recorded.
