# Circuit faults on drawn cells

The faults `sink_cascode_gate` and `keeper_phase` patched only `ip/hinlog_sink.sp` and
`ip/hinlog_cal.sp`. Once the sink and the calibration source were drawn and given their layout
keys, every bench simulated their extractions, so the patched schematics no longer reached a
simulation. The `signoff run signoff/hinlog.toml` on commit fbfa47d reported both faults as not
caught: `sink_current` and `model_ical` did not move.

Each patch now makes the same slip in the schematic and in `layout/hinlog_column.py`, and the
fault is rebuilt with `make layout`. LVS still matches, so the slip reaches the extraction and
the rows catch it. The same slip drawn in the layout alone, a gate bar moved onto the other
enable line, shorted en to enb in the keeper, so the keeper patch swaps the two gate nets and
the two enable lines together. Both faults are caught in the clean-clone CI runs of 29e5f10
and c114f5f.
