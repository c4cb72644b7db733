# First-stage common mode off by tens of millivolts

With the sinks split into a fixed part on vbn and a part on the CM loop at a ratio of two, x1 sat 85 mV below vref1 and the driver carried 100 uA instead of 200 uA. The loop transconductance was only about 0.1 mS, so the few microamps of mismatch between the folding sources, the tail and the fixed sinks turned into a large static error. The sinks are now driven by the CM loop alone (mirror ratio 4.6), which holds x1 within 1 mV of vref1 at tt.
