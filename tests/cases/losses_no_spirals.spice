* No spiral models
