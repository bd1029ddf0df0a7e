[[spec]]
name = "iv_error"
figure = "iv.error_pct"
max = inf
about = "worst off-grid error of the I-V tables, in percent of the peak current"
