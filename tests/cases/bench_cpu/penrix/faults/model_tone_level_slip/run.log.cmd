cd /project/copy && signoff run signoff/penrix.toml --out /project/build/signoff/penrix/faults/model_tone_level_slip/run
