# Datasheet test: a locked part with two corners and one row of each kind that the datasheet marks
kind = "models"
kit = "sky130"

[models]
no_liberty = "test case"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "prbs_errors"
figure = "lane.errors"
max = 0
unit = "bits"
about = "PRBS7 bit errors through the channel on transistors"

[[spec]]
name = "eye_width"
figure = "lane.eye_width_ui"
min = 0.40
unit = "UI"
about = "eye width at the sampler inputs, transistors"
corners = ["ss_cold"]
reason = "slow corner"

[[spec]]
name = "sampler_offset"
figure = "offset.residual_mv"
max = 15
unit = "mV"
about = "sampler input-referred offset after trim, every mismatch sample"
samples = 3

[[spec]]
name = "energy"
figure = "lane.energy_pj_per_bit"
max = 22
unit = "pJ/bit"
about = "receiver energy on transistors, clock buffers included"
corners = ["tt"]
reason = "typical corner"

[[spec]]
name = "lock_time"
figure = "model.lock_word_clocks"
max = 4000
unit = "word clocks"
about = "lock from +-300 ppm, worst case, logic on the model"

[[spec]]
name = "jitter_peaking_stretch"
figure = "model.jtf_peaking_db"
max = 0.1
unit = "dB"
about = "jitter-transfer peaking, stretch, model"
stretch = true

[[spec]]
name = "flow_setup_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
about = "worst setup slack, routed"
corners = ["tt"]
reason = "one flow run"
