from broken import (
