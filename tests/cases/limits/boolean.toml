[[spec]]
name = "iv_error"
figure = "iv.error_pct"
max = true
about = "worst off-grid error of the I-V tables, in percent of the peak current"
