# Lab 5: a malformed supply plan (an unknown rail kind); the grader refuses it by name.
puf_rail shared-ish
decap    1
