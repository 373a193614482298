# CACE summaries

`summary_loop_tt.md` is the summary that CACE 2.13.0 wrote for the loop bench's three rows at tt (`make datasheet-loop`). Each other file is a copy with one change, named by its file: a row marked Fail, the header line removed, a row with two cells fewer, and a row given twice.
