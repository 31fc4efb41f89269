kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {rscale = 1.0, cscale = 1.0, wscale = 1.0, rref_err = 0.0}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 105
params = {rscale = 1.15, cscale = 1.10, wscale = 1.0, rref_err = 0.01}

[[spec]]
name = "eye_width"
figure = "lane.eye_width_ui"
min = 0.60
unit = "UI"
corners = ["ss"]
about = "eye width at the RX pad, transistors"

[[spec]]
name = "energy"
figure = "lane.energy_pj_per_bit"
max = 1.6
unit = "pJ/bit"
corners = ["tt"]
about = "energy of the lane, transistors"

[[spec]]
name = "linkup"
figure = "train.linkup_us"
max = 200
unit = "us"
about = "reset to link-up, model, RTL and C training"

[[spec]]
name = "model_width"
figure = "lane.model_width_err_pct"
max = 20
unit = "%"
about = "model against transistors, eye width"

[[spec]]
name = "channel_loss"
figure = "train.channel_loss_db"
min = 3.0
unit = "dB"
corners = ["tt"]
about = "trace loss at 8 GHz, channel model"

[[spec]]
name = "wireload_prbs"
figure = "lane.bit_errors"
max = 0
stretch = true
corners = ["ss"]
at = {wscale = 2.0}
about = "bit errors with doubled wire loads, transistors"

[[spec]]
name = "setup_slack"
figure = "flow.setup_slack_ps"
min = 0
unit = "ps"
corners = ["tt"]
about = "worst setup slack after routing"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
corners = ["tt"]
about = "failed checks of the logic bench"
