# The models configuration with three times every time-out, for the converter's runs outside CI
# that convert more than CI does: the 1 ps scans (make tdc-scan), where a scanned sample converts
# about 530 inputs, 80 to 100 CPU-minutes, and eight side by side passed the tdc bench's
# 110 minutes; and every code edge of the mismatch samples (make tdc-codes). CI does not run it.
include = "signoff/kudriftclock.toml"
patience = 3
