# Lock range short of 7 % below the trimmed centre

With 4.5/0.3 headers (90 uA) beside 0.75 + 0.75 um fully-on pull-ups, the
ringdiv bench found lock from 2.801 to 3.300 GHz at the typical corner and from
2.828 to 3.405 GHz at the fast corner, with the 0.8 V injection. Both contain
2.93 to 3.07 GHz, but the low edges sat only 6.7 % and 6.2 % below four times the
trimmed frequency, short of the plan's 7 %. The injected header carried too
small a share of each stage's current.

The headers are now 5.6/0.3 (112 uA) and the fully-on pull-ups 0.65 + 0.65 um,
which keeps the code-0 frequency and moves more of the current into the
injected device. At the typical corner the lock range went to -8.6 % and +11.8 %
about four times the trimmed frequency. A smaller bias diode (0.7/0.3) was tried
first: it cut the centre shift from +1.6 % to +0.2 % but narrowed the range to
-6.7 % and +7.0 %, so it was not kept.
