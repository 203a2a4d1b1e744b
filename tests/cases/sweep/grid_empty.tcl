# No lever
