"""Python side of the ampsar converter: sizing tables, error budget and measurements."""
