// Rectangles and drawings

use super::rules::Layer;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rect {
    pub layer: Layer,
    pub x0: i32,
    pub y0: i32,
    pub x1: i32,
    pub y1: i32,
}

impl Rect {
    pub fn new(layer: Layer, x0: i32, y0: i32, x1: i32, y1: i32) -> Rect {
        Rect {
            layer,
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }

    pub fn centred(layer: Layer, x: i32, y: i32, width: i32, height: i32) -> Rect {
        Rect::new(layer, x - width / 2, y - height / 2, x - width / 2 + width, y - height / 2 + height)
    }

    pub fn width(&self) -> i32 {
        (self.x1 - self.x0).min(self.y1 - self.y0)
    }

    pub fn moved(&self, dx: i32, dy: i32) -> Rect {
        Rect { x0: self.x0 + dx, x1: self.x1 + dx, y0: self.y0 + dy, y1: self.y1 + dy, ..*self }
    }

    pub fn grown(&self, layer: Layer, by: i32) -> Rect {
        Rect::new(layer, self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Label {
    pub text: String,
    pub x: i32,
    pub y: i32,
    pub pin: Rect,
}

#[derive(Debug, Clone, Default)]
pub struct Drawing {
    pub rects: Vec<Rect>,
    pub labels: Vec<Label>,
}

impl Drawing {
    pub fn push(&mut self, rect: Rect) {
        self.rects.push(rect);
    }

    pub fn extend(&mut self, other: &Drawing, dx: i32, dy: i32) {
        self.rects.extend(other.rects.iter().map(|rect| rect.moved(dx, dy)));
        for label in &other.labels {
            self.labels.push(Label {
                text: label.text.clone(),
                x: label.x + dx,
                y: label.y + dy,
                pin: label.pin.moved(dx, dy),
            });
        }
    }

    pub fn bounds(&self, layers: &[Layer]) -> Option<Rect> {
        let mut found: Option<Rect> = None;
        for rect in self.rects.iter().filter(|rect| layers.is_empty() || layers.contains(&rect.layer)) {
            found = Some(match found {
                None => *rect,
                Some(box_) => Rect::new(
                    rect.layer,
                    box_.x0.min(rect.x0),
                    box_.y0.min(rect.y0),
                    box_.x1.max(rect.x1),
                    box_.y1.max(rect.y1),
                ),
            });
        }
        found
    }
}
