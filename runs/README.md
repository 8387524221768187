# Run records

Each file here records one attempt at a row of the specification that a run
did not meet: the date, what was changed, the command that was run, the
figures it printed, and whether the figure came from the schematic, an
extracted layout or the model. Waveforms and run folders are not kept; the
commands rebuild them.
