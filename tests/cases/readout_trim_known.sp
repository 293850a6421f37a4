* ============================================================================
* readout_trim_known.sp    trim stand-in, offset inside the range
* ============================================================================
.param trim_offset_a=30n trim_weight5=32
.include tests/cases/readout_trim.inc
