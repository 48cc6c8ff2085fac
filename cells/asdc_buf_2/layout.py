"""Layout script of asdc_buf_2 (ASD-CMOS dual-rail buffer, drive 2): both rails in one strip,
each output inverter of two fingers (asdlib.layout.buffer_strip). Device sizes come from
sizing/asdc.csv; nets follow cells/asdc_buf_2/asdc_buf_2.sch. Writes build/gds/asdc_buf_2.gds."""
FAMILY = "buffer_strip"
WIDTH_SITES = 8
