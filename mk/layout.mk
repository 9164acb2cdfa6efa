# the drawn array: its layout script, built into build/gds
layout:
