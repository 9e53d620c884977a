# Loop bench's model fitted at a shifted operating point

The loop bench compares the whole transistor deck's 2 us phase-step response
with the model fitted at the same corner (`step_err_pct`). Its own searches
moved the VCO's short-run tuning curve onto the band search's settled trial
at vmid, and the fit then added the settled-minus-short offset, measured again
by two more VCO runs, a second time. At tt that was about +7 MHz, so Kvco, the
pump's held vcp and the filter's AC run were taken near 0.82 V while the deck
sat at 0.74 V. The model bench moved the curve once and was right.

Cause: the offset was applied in two places, by the bench before the fit and
by the fit itself.

Fix: both benches take the trim, band and tuning curve from one function
(`calibrate` in `pasquad/fit.py`), which moves the curve onto the band
search's own settled trial, so the two extra VCO runs are gone. The fit takes
the operating point as an argument. The model bench fits where that curve
meets 3.0 GHz. The loop bench moves the curve once more, onto the whole deck's
own pump-off reading, and fits where that curve meets 3.0 GHz, which is the
vctrl that holds the whole deck at 3.0 GHz. It prints that vctrl
(`fit_vctrl_v`) and the Kvco there (`kvco_mhz_v`) beside `step_err_pct`.
