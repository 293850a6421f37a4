* ============================================================================
* readout_trim_high.sp    trim stand-in, offset above the range
* ============================================================================
.param trim_offset_a=0.5u trim_weight5=32
.include tests/cases/readout_trim.inc
