# The models configuration with three times every time-out, for the converter's 1 ps scans run
# outside CI (make tdc-scan): a scanned sample converts about 530 inputs, 80 to 100 CPU-minutes,
# and eight side by side passed the tdc bench's 110 minutes. CI does not run it.
include = "signoff/kudriftclock.toml"
patience = 3
