a run folder without values.csv (test input)
