# No corner at all.
kind = "models"
