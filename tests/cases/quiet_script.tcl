# A Magic script that does nothing wrong.
cellname create scratch
