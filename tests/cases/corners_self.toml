include = "tests/cases/corners_self.toml"
