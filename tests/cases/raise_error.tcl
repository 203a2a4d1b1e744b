# A Magic script that fails after drawing, as a generator would on a bad value.
cellname create scratch
error "deliberate failure for the Magic driver's test"
